Dunrail core start-up testbench
.include ../spice/dunrail.spice
.param vdd=1.8

* FIXTURE
* The core on its own supply, EN high with VIN, low-power mode, X loaded by the pass cell's gate.
* The pass cell runs from its own supply so that the core's current is read alone.
.subckt core_fixture core_supply pass_supply
rsupply core_supply vin 0.5
rpass pass_supply vin_pass 0.5
rref vin ref 10k
rfb vin fb 10k
vref_level ref_level 0 0.9
rref_level ref_level ref 10k
rfb_level ref_level fb 10k
ren vin en 1k
rmode mode 0 1k
rvout vout 0 1k
xcore vin 0 ref fb x vout en mode ibleed enb fast fastb dunrail_core
xpass vin_pass 0 x vout ibleed enb fast fastb dunrail_pass
.ends

* SOURCES
* A 100 ns ramp, a 100 us ramp, and a core started by hand as the reference of a running core.
vcore_fast core_fast 0 pwl(0 0 1u 0 1.1u {vdd})
vpass_fast pass_fast 0 pwl(0 0 1u 0 1.1u {vdd})
vcore_slow core_slow 0 pwl(0 0 1u 0 101u {vdd})
vpass_slow pass_slow 0 pwl(0 0 1u 0 101u {vdd})
vcore_running core_running 0 {vdd}
vpass_running pass_running 0 {vdd}

xfast core_fast pass_fast core_fixture
xslow core_slow pass_slow core_fixture
xrunning core_running pass_running core_fixture
.ic v(xrunning.xcore.xbias.ng)=0.55

.control
save i(vcore_fast) i(vcore_slow) i(vcore_running)
tran 20n 150u
set wr_singlescale
set wr_vecnames
wrdata core_fast.txt i(vcore_fast)
wrdata core_slow.txt i(vcore_slow)
meas tran running avg i(vcore_running) from=140u to=150u
let low = abs(running) * 0.8
let high = abs(running) * 1.2
echo "fast_us startup core_fast.txt 1.095e-6 $&low $&high" > figures.txt
echo "slow_us startup core_slow.txt 96e-6 $&low $&high" >> figures.txt
echo "start_us later fast_us slow_us" >> figures.txt
.endc
.end
