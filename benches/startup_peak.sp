Dunrail start-up peak testbench
.include ../spice/dunrail.spice
.param vdd=1.8 fast=0 full=0 ramp=100u back=10u

* REGULATORS
* Every event that starts the loop from saturation, EN tied to VIN unless stated:
* - VIN ramps of 100 ns and of {ramp}
* - EN rising at 30 us with VIN up since 5 us
* - a VIN ramp of 10 us, then a dip from vdd to 1.1 V at 60 us for 20 us, back in {back}
* MODE is fast times VIN through 1 kOhm in every one.
vref refsource 0 0.9
rref refsource ref 10k

vramp_short supply_short 0 pwl(0 0 1u 0 1.1u {vdd})
vramp_long supply_long 0 pwl(0 0 1u 0 {1e-6 + ramp} {vdd})
venable supply_enable 0 pwl(0 0 5u {vdd})
ven ensource 0 pwl(0 0 30u 0 30.001u {vdd})
vdip supply_dip 0 pwl(0 0 1u 0 11u {vdd} 60u {vdd} 61u 1.1 80u 1.1 {80e-6 + back} {vdd})

* LOAD
* Resistors, because a current sink pulls VOUT below ground while the regulator is off. full selects the
* top of the mode's range (1 mA or 10 mA), else its bottom (10 uA or 0.1 mA).
.subckt case supply en_source vout ref fast=0 full=0
.param iload={fast > 0.5 ? (full > 0.5 ? 10m : 100u) : (full > 0.5 ? 1m : 10u)}
rsupply supply vin 0.5
ren en_source en 1k
emode mode_source 0 vin 0 {fast}
rmode mode_source mode 1k
rload vout 0 {1.2 / iload}
xdut vin 0 vout ref en mode dunrail_routed
.ends

xshort supply_short supply_short vout_short ref case fast={fast} full={full}
xlong supply_long supply_long vout_long ref case fast={fast} full={full}
xenable supply_enable ensource vout_enable ref case fast={fast} full={full}
xdip supply_dip supply_dip vout_dip ref case fast={fast} full={full}

* The run ends 60 us after the long ramp or the dip's return, whichever is later
.csparam stop={max(1e-6 + ramp, 80e-6 + back) + 60e-6}

.control
save v(vout_short) v(vout_long) v(vout_enable) v(vout_dip)
tran 20n $&stop 0 200n

* PEAKS
* Each from its event to the end of the run, the dip's from VIN's return. VIN at 1.1 V holds VOUT below the
* 3 % band, so the loop is saturated at the bottom of the dip at every corner and load.
meas tran peak_short max v(vout_short) from=1u to=$&stop
meas tran peak_mid max v(vout_dip) from=1u to=60u
meas tran peak_long max v(vout_long) from=1u to=$&stop
meas tran peak_enable max v(vout_enable) from=30u to=$&stop
meas tran peak_dip max v(vout_dip) from=80u to=$&stop
meas tran before_dip avg v(vout_dip) from=55u to=60u
meas tran low_dip max v(vout_dip) from=75u to=80u
if low_dip > 1.164
  echo "Error: VOUT stays in the 3 % band through the dip, so the return does not start the loop from saturation"
end

* REGULATION
* The last 20 us of every case, and the dip's regulator before the dip, must lie within 3 % of 1.2 V.
let end_from = stop - 20e-6
meas tran end_short avg v(vout_short) from=$&end_from to=$&stop
meas tran end_long avg v(vout_long) from=$&end_from to=$&stop
meas tran end_enable avg v(vout_enable) from=$&end_from to=$&stop
meas tran end_dip avg v(vout_dip) from=$&end_from to=$&stop
let ends = vector(5)
let ends[0] = end_short
let ends[1] = end_long
let ends[2] = end_enable
let ends[3] = end_dip
let ends[4] = before_dip
if (vecmin(ends) < 1.164) | (vecmax(ends) > 1.236)
  echo "Error: VOUT does not reach regulation in every case"
end

* FIGURES
* The worst start and the dip's return are held apart, because they have separate causes. Each counts
* zero when VOUT never passes 1.2 V, so that a regulator settling low cannot meet a row by a negative figure.
let short_mv = (peak_short - 1.2) * 1e3
let mid_mv = (peak_mid - 1.2) * 1e3
let long_mv = (peak_long - 1.2) * 1e3
let enable_mv = (peak_enable - 1.2) * 1e3
let dip_mv = (peak_dip - 1.2) * 1e3
let starts = vector(4)
let starts[0] = short_mv
let starts[1] = mid_mv
let starts[2] = long_mv
let starts[3] = enable_mv
let start_mv = vecmax(starts)
if start_mv < 0
  let start_mv = 0
end
let return_mv = dip_mv
if return_mv < 0
  let return_mv = 0
end
print short_mv mid_mv long_mv enable_mv dip_mv start_mv return_mv
.endc
.end
