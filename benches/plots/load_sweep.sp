Dunrail load regulation curve
.include ../../spice/dunrail.spice
.param vdd=1.8 fast=1
.param imax={1m + fast*9m}

* SOURCES
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 5u 0 5.001u {vdd})
ren ensource en 1k
vmode modesource 0 {fast*vdd}
rmode modesource mode 1k

* LOAD
* A ramp from no load to the mode's full load over 200 us, slow enough to read as a DC sweep. The load
* current is read through vsense.
iload sense 0 pwl(0 0 50u 0 250u {imax})
vsense vout sense 0

xdut vin 0 vout ref en mode dunrail_routed

.control
save v(vout) i(vsense)
tran 20n 250u 0 100n
set wr_singlescale
set wr_vecnames
wrdata load.txt i(vsense) v(vout)
meas tran vout_none avg v(vout) from=45u to=50u
meas tran vout_full find v(vout) at=250u
if (vout_none < 1.164) | (vout_none > 1.236)
  echo "Error: VOUT does not regulate before the ramp"
end
let load_mv = (vout_none - vout_full) * 1000
print load_mv
.endc
.end
