Dunrail model parameters: swing of X
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dunrail.spice
.param fast=@FAST@ xhold=@XHOLD@

vsupply vin 0 {vdd}
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 {vdd}
ren ensource en 1k
vmode modesource 0 {vdd*fast}
rmode modesource mode 1k
vgate gate 0 {xhold}

* VOUT EDGE, FOR THE SOURCE CURRENT AT X
* VOUT rises by 0.4 V in 4 ns, so Cc lifts A and cuts M9 off. X then takes all that M11 and M6 give.
* MP's gate has its own source, so its Cgd does not add to the current.
* FLOOR OF X
* FB is then taken low, so the stage sinks the tail from X, and X is ramped down slowly. Below the floor
* M9 leaves saturation and the stage stops sinking.
vx x 0 pwl(0 {xhold} 1u {xhold} 11u 0)
vout out 0 pwl(0 1.2 10n 1.2 14n 1.6 200n 1.6 300n 1.2)
vfb fb 0 pwl(0 0.9 400n 0.9 500n 0.6)
xstage vin 0 out ref en mode x gate fbtap fb dunrail_open

.control
tran 0.1n 20n
meas tran source_peak max i(vx) from=11n to=14n
echo "stage_source_peak $&source_peak"
tran 20n 11u
meas tran x_floor find v(x) when i(vx)=0 cross=1 td=1u
echo "stage_x_floor $&x_floor"
.endc
.end
