Dunrail line step curve
.include ../../spice/dunrail.spice
.param vdd=1.8 fast=1
.param iout={1m + fast*9m}

* SOURCES
* VIN starts at vdd and slides to 1.5 V, then steps to 1.98 V in 1 us at 60 us and back at 80 us. EN
* follows VIN and MODE is fast times VIN, so both stay CMOS levels of the VIN domain.
vsupply supply 0 pwl(0 0 5u {vdd} 20u {vdd} 40u 1.5 60u 1.5 61u 1.98 80u 1.98 81u 1.5)
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ren vin en 1k
emode modesource 0 vin 0 {fast}
rmode modesource mode 1k

* LOAD
iload vout 0 pwl(0 0 15u 0 20u {iout})

xdut vin 0 vout ref en mode dunrail_routed

.control
save v(vout) v(vin)
tran 5n 100u 0 20n
set wr_singlescale
set wr_vecnames
wrdata line.txt v(vin) v(vout)
meas tran vout_low avg v(vout) from=55u to=60u
meas tran vout_high avg v(vout) from=75u to=80u
meas tran vout_most max v(vout) from=60u to=80u
meas tran vout_least min v(vout) from=80u to=100u
if (vout_low < 1.164) | (vout_low > 1.236)
  echo "Error: VOUT does not regulate before the step"
end
let rise_mv = (vout_most - vout_low) * 1000
let fall_mv = (vout_high - vout_least) * 1000
let line_mv = (vout_high - vout_low) * 1000
print rise_mv fall_mv line_mv
.endc
.end
