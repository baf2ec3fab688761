dunrail_pass block bench
* Needs build/netlist/dunrail_pass.spice, netlisted from xschem/dunrail_pass.sch with .subckt and .ends uncommented.
* Needs a .spiceinit with "set ngbehavior=hsa": MP's 5 um fingers must be binned per finger, not on the 1.85 mm total.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/dunrail_pass.spice

.param vdd=1.8
.temp 27

* GATE DRIVE AND SMALL SIGNAL
* X is driven straight from a source, enabled and in low-power mode, so MP alone carries the drain current.
vsup_a supply_a 0 {vdd}
rsup_a supply_a vin_a 0.5
vx x_a 0 dc 0.3 ac 1
vout_a vout_a 0 1.195
ibleed_a vin_a ibleed_a 0
xa vin_a 0 x_a vout_a ibleed_a 0 dunrail_pass

* PULL-UP WHILE DISABLED
* X starts at 0.3 V and is left to the pull-up when ENB rises at 100 ns. The first stage's drains on X are a
* 1 pF MIM unit.
vsup_b supply_b 0 {vdd}
rsup_b supply_b vin_b 0.5
venb enb_source 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
renb enb_source enb_b 1k
vout_b vout_b 0 1.2
ibleed_b vin_b ibleed_b 0
xb vin_b 0 x_b vout_b ibleed_b enb_b dunrail_pass
xcx_b x_b 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
.ic v(x_b)=0.3

* BLEED
* MP is held off with X on VIN, so the current into vout_c is the bleed sink.
vsup_c supply_c 0 {vdd}
rsup_c supply_c vin_c 0.5
vout_c vout_c 0 1.2
ibleed_c vin_c ibleed_c 10u
xc vin_c 0 vin_c vout_c ibleed_c 0 dunrail_pass

.control
set num_threads=1

* STEP 1: MP at its sizing point, X at 0.3 V and VOUT at 1.195 V
dc vx 0 2 2m
meas dc i_sizing find i(vout_a) at=0.3
meas dc vin_sizing find v(vin_a) at=0.3
meas dc x_15m when i(vout_a)=15m
let vsd_sizing = vin_sizing - 1.195
print i_sizing vsd_sizing x_15m

* STEP 2: gate voltage for each load current, VOUT at 1.2 V
alter vout_a dc=1.2
dc vx 0 2 1m
meas dc x_30u when i(vout_a)=30u
meas dc x_100u when i(vout_a)=100u
meas dc x_1m when i(vout_a)=1m
meas dc x_10m when i(vout_a)=10m
print x_30u x_100u x_1m x_10m
set x_30u = $&x_30u
set x_100u = $&x_100u
set x_1m = $&x_1m
set x_10m = $&x_10m
meas dc leak_pullup find i(vx) at=$x_30u

* gm from the real part of the drain current, C1 from the imaginary part of the gate current
* VOUT is held, so C1 has no Miller share. Cgd, from the drain current, is printed for the loop's own estimate.
alter vx dc=$x_30u
ac lin 1 1meg 1meg
let gm_30u = -real(i(vout_a))
let c1_30u = -imag(i(vx)) / (2 * 3.141592653589793 * 1meg)
let cgd_30u = imag(i(vout_a)) / (2 * 3.141592653589793 * 1meg)
print gm_30u c1_30u cgd_30u

alter vx dc=$x_100u
ac lin 1 1meg 1meg
let gm_100u = -real(i(vout_a))
let c1_100u = -imag(i(vx)) / (2 * 3.141592653589793 * 1meg)
let cgd_100u = imag(i(vout_a)) / (2 * 3.141592653589793 * 1meg)
print gm_100u c1_100u cgd_100u

alter vx dc=$x_1m
ac lin 1 1meg 1meg
let gm_1m = -real(i(vout_a))
let c1_1m = -imag(i(vx)) / (2 * 3.141592653589793 * 1meg)
let cgd_1m = imag(i(vout_a)) / (2 * 3.141592653589793 * 1meg)
print gm_1m c1_1m cgd_1m

alter vx dc=$x_10m
ac lin 1 1meg 1meg
let gm_10m = -real(i(vout_a))
let c1_10m = -imag(i(vx)) / (2 * 3.141592653589793 * 1meg)
let cgd_10m = imag(i(vout_a)) / (2 * 3.141592653589793 * 1meg)
print gm_10m c1_10m cgd_10m

* STEP 3: pull-up after EN falls, and MP's leakage with X at VIN
tran 2n 3u
let gap = v(vin_b) - v(x_b)
meas tran t_enb when v(enb_b)=0.5*v(supply_b) rise=1
meas tran t_within when gap=0.05 fall=1
let pullup_time = t_within - t_enb
meas tran gap_1us find gap at=1.1u
meas tran leak_vout1v2 find i(vout_b) at=3u
print pullup_time gap_1us leak_vout1v2
alter vout_b dc=0
tran 2n 3u
meas tran leak_vout0 find i(vout_b) at=3u
print leak_vout0

* STEP 4: bleed sink in fast mode at 1.2 V and 1.16 V, then in low-power mode
op
let bleed_fast = -i(vout_c)
print bleed_fast
alter vout_c dc=1.16
op
let bleed_fast_1v16 = -i(vout_c)
print bleed_fast_1v16
alter ibleed_c dc=0
alter vout_c dc=1.2
op
let bleed_lp = -i(vout_c)
print bleed_lp
.endc

.end
