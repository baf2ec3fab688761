Dunrail start-up curve
.include ../../spice/dunrail.spice
.param vdd=1.8 fast=0

* SOURCES
* Two regulators: one whose VIN ramps to vdd in 10 us with EN tied to VIN, and one whose VIN ramps in
* 5 us with EN low and EN rising at 30 us. MODE is fast times VIN in both. Each is loaded by 120 kOhm
* (10 uA at 1.2 V), because a current sink would pull VOUT below ground while the regulator is off.
vref refsource 0 0.9
rref refsource ref 10k

vramp ramp_supply 0 pwl(0 0 10u {vdd})
rramp ramp_supply vin_ramp 0.5
ren_ramp vin_ramp en_ramp 1k
emode_ramp mode_ramp_source 0 vin_ramp 0 {fast}
rmode_ramp mode_ramp_source mode_ramp 1k
rload_ramp vout_ramp 0 120k
xramp vin_ramp 0 vout_ramp ref en_ramp mode_ramp dunrail_routed

venable enable_supply 0 pwl(0 0 5u {vdd})
renable enable_supply vin_enable 0.5
ven en_source 0 pwl(0 0 30u 0 30.001u {vdd})
ren en_source en_enable 1k
emode_enable mode_enable_source 0 vin_enable 0 {fast}
rmode_enable mode_enable_source mode_enable 1k
rload_enable vout_enable 0 120k
xenable vin_enable 0 vout_enable ref en_enable mode_enable dunrail_routed

.control
save v(vin_ramp) v(vout_ramp) v(vout_enable) v(en_enable)
tran 20n 90u 0 50n
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vin_ramp) v(vout_ramp) v(en_enable) v(vout_enable)
meas tran vout_ramp_end avg v(vout_ramp) from=80u to=90u
meas tran vout_enable_end avg v(vout_enable) from=80u to=90u
meas tran ramp_us when v(vout_ramp)=1.164 rise=1
meas tran enable_us when v(vout_enable)=1.164 rise=1
if (vout_ramp_end < 1.164) | (vout_enable_end < 1.164)
  echo "Error: VOUT does not reach regulation"
end
let ramp_start_us = ramp_us * 1e6
let enable_start_us = (enable_us - 30e-6) * 1e6
print ramp_start_us enable_start_us
.endc
.end
