Dunrail core start-up testbench
.param vdd=1.8

* FIXTURE
* REF and FB come from their own 0.9 V source, X drives a kit device of the pass device's size on a
* separate supply, and IBLEED feeds the bleed diode, so the core's supply current is read alone and the
* core sees its real loads.
.subckt core_fixture core_supply pass_supply mode_tie vin ref fb x vout en mode ibleed
rsupply core_supply vin 0.5
rpass pass_supply vin_pass 0.5
vref_level ref_level 0 0.9
rref ref_level ref 10k
rfb ref_level fb 10k
ren vin en 1k
rmode mode_tie mode 1k
rvout vout 0 1k
xmp vout x vin_pass vin_pass sky130_fd_pr__pfet_01v8 L=0.18 W=1850 nf=370 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmb1 ibleed ibleed 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* SOURCES
* A 100 ns ramp, a 100 us ramp, and a core started by hand as the reference of a running core, each in
* low-power and in fast mode (MODE tied to the core's supply).
vcore_fast core_fast 0 pwl(0 0 1u 0 1.1u {vdd})
vpass_fast pass_fast 0 pwl(0 0 1u 0 1.1u {vdd})
vcore_slow core_slow 0 pwl(0 0 1u 0 101u {vdd})
vpass_slow pass_slow 0 pwl(0 0 1u 0 101u {vdd})
vcore_running core_running 0 {vdd}
vpass_running pass_running 0 {vdd}
vcore_fast_hi core_fast_hi 0 pwl(0 0 1u 0 1.1u {vdd})
vpass_fast_hi pass_fast_hi 0 pwl(0 0 1u 0 1.1u {vdd})
vcore_slow_hi core_slow_hi 0 pwl(0 0 1u 0 101u {vdd})
vpass_slow_hi pass_slow_hi 0 pwl(0 0 1u 0 101u {vdd})
vcore_running_hi core_running_hi 0 {vdd}
vpass_running_hi pass_running_hi 0 {vdd}

* CORES
* Each core is placed at the top level on one line, because signoff renames xcore_running.xbias.ng to
* xcore_running.xbias_ng for the extracted netlist only where the instance line names dunrail_core.
xcore_fast vin_fast 0 ref_fast fb_fast x_fast vout_fast en_fast mode_fast ibleed_fast enb_fast fast_fast fastb_fast dunrail_core
xfixture_fast core_fast pass_fast 0 vin_fast ref_fast fb_fast x_fast vout_fast en_fast mode_fast
+ ibleed_fast core_fixture
xcore_slow vin_slow 0 ref_slow fb_slow x_slow vout_slow en_slow mode_slow ibleed_slow enb_slow fast_slow fastb_slow dunrail_core
xfixture_slow core_slow pass_slow 0 vin_slow ref_slow fb_slow x_slow vout_slow en_slow mode_slow
+ ibleed_slow core_fixture
xcore_running vin_running 0 ref_running fb_running x_running vout_running en_running mode_running ibleed_running enb_running fast_running fastb_running dunrail_core
xfixture_running core_running pass_running 0 vin_running ref_running fb_running x_running vout_running
+ en_running mode_running ibleed_running core_fixture
xcore_fast_hi vin_fast_hi 0 ref_fast_hi fb_fast_hi x_fast_hi vout_fast_hi en_fast_hi mode_fast_hi ibleed_fast_hi enb_fast_hi fast_fast_hi fastb_fast_hi dunrail_core
xfixture_fast_hi core_fast_hi pass_fast_hi core_fast_hi vin_fast_hi ref_fast_hi fb_fast_hi x_fast_hi
+ vout_fast_hi en_fast_hi mode_fast_hi ibleed_fast_hi core_fixture
xcore_slow_hi vin_slow_hi 0 ref_slow_hi fb_slow_hi x_slow_hi vout_slow_hi en_slow_hi mode_slow_hi ibleed_slow_hi enb_slow_hi fast_slow_hi fastb_slow_hi dunrail_core
xfixture_slow_hi core_slow_hi pass_slow_hi core_slow_hi vin_slow_hi ref_slow_hi fb_slow_hi x_slow_hi
+ vout_slow_hi en_slow_hi mode_slow_hi ibleed_slow_hi core_fixture
xcore_running_hi vin_running_hi 0 ref_running_hi fb_running_hi x_running_hi vout_running_hi en_running_hi mode_running_hi ibleed_running_hi enb_running_hi fast_running_hi fastb_running_hi dunrail_core
xfixture_running_hi core_running_hi pass_running_hi core_running_hi vin_running_hi ref_running_hi
+ fb_running_hi x_running_hi vout_running_hi en_running_hi mode_running_hi ibleed_running_hi core_fixture
.ic v(xcore_running.xbias.ng)=0.55 v(xcore_running_hi.xbias.ng)=0.55
.option method=gear

* A ramped core must settle within 10% of the running core of its mode, the band of the start-up row. The
* run lasts 200 us past the slow ramp, so that a late start still gives a figure. Gear integration lets the
* steps grow to 200 ns: with the trapezoidal rule the supply current rang from step to step at that size,
* and at 20 ns the run took over 14 minutes of CPU with the core extracted.
.control
save i(vcore_fast) i(vcore_slow) i(vcore_running) i(vcore_fast_hi) i(vcore_slow_hi) i(vcore_running_hi)
tran 20n 300u 0 200n
set wr_singlescale
set wr_vecnames
wrdata core_fast.txt i(vcore_fast)
wrdata core_slow.txt i(vcore_slow)
wrdata core_fast_hi.txt i(vcore_fast_hi)
wrdata core_slow_hi.txt i(vcore_slow_hi)
meas tran running avg i(vcore_running) from=290u to=300u
meas tran running_hi avg i(vcore_running_hi) from=290u to=300u
if (abs(running) < 10u) | (abs(running_hi) < 10u)
  echo "Error: the core started by hand is not running, so it is no reference"
end
let low = abs(running) * 0.9
let high = abs(running) * 1.1
let low_hi = abs(running_hi) * 0.9
let high_hi = abs(running_hi) * 1.1
echo "fast_us startup core_fast.txt 1.095e-6 $&low $&high" > figures.txt
echo "slow_us startup core_slow.txt 96e-6 $&low $&high" >> figures.txt
echo "fast_hi_us startup core_fast_hi.txt 1.095e-6 $&low_hi $&high_hi" >> figures.txt
echo "slow_hi_us startup core_slow_hi.txt 96e-6 $&low_hi $&high_hi" >> figures.txt
echo "start_us later fast_us slow_us fast_hi_us slow_hi_us" >> figures.txt
.endc
.end
