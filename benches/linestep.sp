Dunrail line step testbench
.include ../spice/dunrail.spice
.param vdd=1.8 fast=0
.param iout={1m + fast*9m}

* SOURCES
* VIN ramps to vdd and slides to 1.98 V by 60 us, then steps to 1.5 V in 1 us at 100 us and back to 1.98 V
* in 1 us at 140 us. EN follows VIN and MODE is fast times VIN, so both stay CMOS levels of the VIN domain,
* and fast mode is ready long before the first step.
vsupply supply 0 pwl(0 0 5u {vdd} 40u {vdd} 60u 1.98 100u 1.98 101u 1.5 140u 1.5 141u 1.98 180u 1.98)
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ren vin en 1k
emode modesource 0 vin 0 {fast}
rmode modesource mode 1k

* LOAD
* the top load of the mode: 1 mA in low-power mode, 10 mA in fast mode
iload vout 0 pwl(0 0 15u 0 20u {iout})

xdut vin 0 vout ref en mode dunrail_routed

.control
save v(vout)
tran 5n 180u 0 20n

* Regulation before the first step
meas tran vout_before avg v(vout) from=95u to=100u
if (vout_before < 1.164) | (vout_before > 1.236)
  echo "Error: VOUT does not regulate before the supply step"
end

* Worst excursion from 1.2 V after each edge
meas tran fall_least min v(vout) from=100u to=140u
meas tran fall_most max v(vout) from=100u to=140u
meas tran rise_least min v(vout) from=140u to=180u
meas tran rise_most max v(vout) from=140u to=180u
* Indexed, because compose takes the values as printed, to six digits
let fall_extremes = vector(2)
let fall_extremes[0] = fall_least
let fall_extremes[1] = fall_most
let rise_extremes = vector(2)
let rise_extremes[0] = rise_least
let rise_extremes[1] = rise_most
let fall_pct = vecmax(abs(fall_extremes - 1.2)) / 1.2 * 100
let rise_pct = vecmax(abs(rise_extremes - 1.2)) / 1.2 * 100
let both_pct = vector(2)
let both_pct[0] = fall_pct
let both_pct[1] = rise_pct
let line_dev_pct = vecmax(both_pct)
print vout_before fall_pct rise_pct line_dev_pct
.endc
.end
