Dunrail mode change curve
.include ../../spice/dunrail.spice
.param vdd=1.8 fast=1

* SOURCES
* MODE changes at 40 us to the level of fast, from the other level, at 1 mA.
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 5u 0 5.001u {vdd})
ren ensource en 1k
vmode modesource 0 pwl(0 0 5u {vdd*(1-fast)} 40u {vdd*(1-fast)} 40.001u {vdd*fast})
rmode modesource mode 1k

* LOAD
iload vout 0 pwl(0 0 20u 0 25u 1m)

xdut vin 0 vout ref en mode dunrail_routed

.control
save v(vout) i(vsupply)
tran 20n 540u 0 100n
set wr_singlescale
set wr_vecnames
wrdata mode.txt v(vout) i(vsupply)
meas tran vout_before avg v(vout) from=35u to=40u
meas tran vout_least min v(vout) from=40u to=540u
meas tran vout_most max v(vout) from=40u to=540u
meas tran supply_before avg i(vsupply) from=35u to=40u
meas tran supply_after avg i(vsupply) from=530u to=540u
if (vout_before < 1.164) | (vout_before > 1.236)
  echo "Error: VOUT does not regulate before the mode edge"
end
let dip_mv = (vout_before - vout_least) * 1000
let peak_mv = (vout_most - vout_before) * 1000
let iq_before_ua = -supply_before * 1e6 - 1000
let iq_after_ua = -supply_after * 1e6 - 1000
print dip_mv peak_mv iq_before_ua iq_after_ua
.endc
.end
