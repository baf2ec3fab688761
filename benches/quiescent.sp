Dunrail quiescent current testbench
.include ../spice/dunrail.spice
.param vdd=1.8

* SOURCES
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 5u 0 5.001u {vdd})
ren ensource en 1k
vmode modesource 0 pwl(0 0 60u 0 60.001u {vdd})
rmode modesource mode 1k

xdut vin 0 vout ref en mode dunrail

.control
save i(vsupply) v(vout)
tran 20n 160u
meas tran supply_lp avg i(vsupply) from=50u to=60u
meas tran supply_fast avg i(vsupply) from=150u to=160u
meas tran vout_lp avg v(vout) from=50u to=60u
meas tran vout_fast avg v(vout) from=150u to=160u
let iq_lp_ua = -supply_lp * 1e6
let iq_fast_ua = -supply_fast * 1e6
print iq_lp_ua iq_fast_ua
.endc
.end
