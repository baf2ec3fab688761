Dunrail line regulation curve
.include ../../spice/dunrail.spice
.param vdd=1.8 fast=1
.param iout={1m + fast*9m}

* SOURCES
* VIN starts at vdd and slides to 1.5 V, then ramps to 1.98 V over 200 us, slow enough to read as a DC
* sweep. EN follows VIN and MODE is fast times VIN.
vsupply supply 0 pwl(0 0 5u {vdd} 20u {vdd} 40u 1.5 50u 1.5 250u 1.98)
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
tran 20n 250u 0 100n
set wr_singlescale
set wr_vecnames
wrdata line.txt v(vin) v(vout)
meas tran vout_low avg v(vout) from=45u to=50u
meas tran vout_high find v(vout) at=250u
if (vout_low < 1.164) | (vout_low > 1.236)
  echo "Error: VOUT does not regulate before the ramp"
end
let line_mv = (vout_high - vout_low) * 1000
print line_mv
.endc
.end
