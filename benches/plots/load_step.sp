Dunrail load step curve
.include ../../spice/dunrail.spice
.param vdd=1.8 fast=1
.param ilow={0.1m + fast*0.9m} ihigh={1m + fast*8m}

* SOURCES
* MODE is set before EN rises, so fast mode is ready 40 us after EN and well before the step.
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 5u 0 5.001u {vdd})
ren ensource en 1k
vmode modesource 0 {fast*vdd}
rmode modesource mode 1k

* LOAD
* low-power mode 0.1 to 1 mA, fast mode 1 to 9 mA, with 100 ns edges at 60 us and 70 us
iload vout 0 pwl(0 0 15u 0 20u {ilow} 60u {ilow} 60.1u {ihigh} 70u {ihigh} 70.1u {ilow})

xdut vin 0 vout ref en mode dunrail_routed

.control
save v(vout)
tran 5n 80u 0 20n
set wr_singlescale
set wr_vecnames
wrdata vout.txt v(vout)
meas tran vout_before avg v(vout) from=55u to=60u
meas tran vout_least min v(vout) from=60u to=70u
meas tran vout_most max v(vout) from=70u to=80u
if (vout_before < 1.164) | (vout_before > 1.236)
  echo "Error: VOUT does not regulate before the step"
end
let undershoot_mv = (vout_before - vout_least) * 1000
let overshoot_mv = (vout_most - vout_before) * 1000
print undershoot_mv overshoot_mv
.endc
.end
