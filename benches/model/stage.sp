Dunrail model parameters: first stage and common-gate branch
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dunrail.spice
.param fast=@FAST@ xhold=@XHOLD@

* The whole regulator with the loop cut at X and at FB. The core's side of X, MP's gate, VOUT and FB are
* held by sources, so each block is loaded by its neighbours but no loop closes.
vsupply vin 0 {vdd}
vref refsource 0 dc 0.9 ac 0
rref refsource ref 10k
ven ensource 0 {vdd}
ren ensource en 1k
vmode modesource 0 {vdd*fast}
rmode modesource mode 1k
vx x 0 dc {xhold} ac 0
vgate gate 0 dc {xhold} ac 0
vout out 0 dc 1.2 ac 0
vfb fb 0 0.9
xstage vin 0 out ref en mode x gate fbtap fb dunrail_open

.control
let w = 2 * pi * 1meg
let vdd = @VDD@

* OPERATING POINT AT THE 1 MA GATE VOLTAGE
op
echo "stage_offset_current $&i(vx)"
echo "divider_ratio $&v(fbtap)"

* TRANSCONDUCTANCE FROM REF, X HELD
* Its lag at 1 MHz is that of the mirrors and of the input's RC. REF's 10 kOhm stands in for the
* divider's 11 kOhm at FB.
alter vref acmag=1
ac lin 1 1k 1k
let gm1 = -real(i(vx))
echo "stage_gm $&gm1"
ac lin 1 1meg 1meg
let lag = -imag(i(vx)) / real(i(vx)) / w
echo "stage_tau_pair $&lag"
alter vref acmag=0

* CONDUCTANCE AND CAPACITANCE AT X
alter vx acmag=1
ac dec 1 1k 1meg
let gx = -real(i(vx))[0]
let cx = -imag(i(vx))[3] / w
echo "stage_gx $&gx"
echo "stage_cx $&cx"
alter vx acmag=0

* GATE OF MP WITH ITS WIRE
alter vgate acmag=1
ac lin 1 1meg 1meg
let cgate = -imag(i(vgate)) / w
echo "gate_c $&cgate"
alter vgate acmag=0

* VOUT, AND THE LOCAL LOOP FROM VOUT TO THE CURRENT AT X
* VOUT's capacitance includes Cc and Cgd, which the model counts apart. The current into X through M9 is
* s Cc / (1 + s tau), tau being the time constant of A.
alter vout acmag=1
ac lin 1 1meg 1meg
let cout = -imag(i(vout)) / w
echo "vout_c $&cout"
let z = 1 / i(vx)
let cc = -1 / (w * imag(z))
let tau = real(z) * cc
echo "stage_cc $&cc"
echo "stage_tau_a $&tau"
alter vout acmag=0

* INPUT DRIVEN HARD EITHER WAY, FOR THE TAIL CURRENT
alter vfb dc=1.2
op
echo "stage_tail_high $&i(vx)"
alter vfb dc=0.6
op
echo "stage_tail_low $&i(vx)"
alter vfb dc=0.9

* PASS DEVICE OFF, FOR THE SUPPLY CURRENT AND THE BLEED
* The supply current is that of the core alone, because X is held and MP is off.
alter vgate dc=$&vdd
op
echo "core_supply $&i(vsupply)"
echo "vout_sink $&i(vout)"
.endc
.end
