Dunrail model parameters: bias ramp after a mode edge
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dunrail.spice
.param xhold=@XHOLD@ rise=10u fall=@FALL@ stop=@STOP@

* MODE rises at 10 us and falls again later. X and VOUT are held and MP is off, so the core's supply
* current follows the bias alone. The crossings are sought from 2 us after each edge, past the charge that
* the mode inverters draw at the edge itself.
vsupply vin 0 {vdd}
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 {vdd}
ren ensource en 1k
vmode modesource 0 pwl(0 0 {rise} 0 {rise+1n} {vdd} {fall} {vdd} {fall+1n} 0)
rmode modesource mode 1k
vx x 0 {xhold}
vout out 0 1.2
vfb fb 0 0.9
xramp vin 0 out ref en mode x vin fbr fb dunrail_open

.control
save i(vsupply)
tran 500n @STOP@
let supply = -i(vsupply)
meas tran low avg supply from=5u to=10u
meas tran high avg supply from=@FALL_LESS@ to=@FALL@
let span = high - low
let up10 = low + 0.1 * span
let up50 = low + 0.5 * span
let up90 = low + 0.9 * span
meas tran rise_10 when supply=up10 rise=1 td=12u
meas tran rise_50 when supply=up50 rise=1 td=12u
meas tran rise_90 when supply=up90 rise=1 td=12u
meas tran fall_10 when supply=up90 fall=1 td=@FALL_AFTER@
meas tran fall_50 when supply=up50 fall=1 td=@FALL_AFTER@
meas tran fall_90 when supply=up10 fall=1 td=@FALL_AFTER@
let rise_10 = rise_10 - 10u
let rise_50 = rise_50 - 10u
let rise_90 = rise_90 - 10u
let fall_10 = fall_10 - @FALL@
let fall_50 = fall_50 - @FALL@
let fall_90 = fall_90 - @FALL@
echo "ramp_rise_10 $&rise_10"
echo "ramp_rise_50 $&rise_50"
echo "ramp_rise_90 $&rise_90"
echo "ramp_fall_10 $&fall_10"
echo "ramp_fall_50 $&fall_50"
echo "ramp_fall_90 $&fall_90"
.endc
.end
