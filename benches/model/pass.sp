Dunrail model parameters: pass device
.include @HEADER@
.include @NETLIST@

* MP alone, enabled and with no bleed: X and VOUT are both held by sources.
vsupply vin 0 {vdd}
vx x 0 dc {vdd-0.6} ac 0
vout vout 0 dc 1.2 ac 0
ibleed vin ibleed 0
xpass vin 0 x vout ibleed 0 dunrail_pass

* DIVIDER
vdivider divider 0 1.2
xdivider divider tap 0 dunrail_divider

.control
op
let r_divider = -1.2 / i(vdivider)
echo "r_divider $&r_divider"
set wr_singlescale
set wr_vecnames
let vin = @VDD@

* DRAIN CURRENT TABLE
* Nested sweep: X from VIN down to 0 V inside, VOUT from VIN down to VIN - 1 V outside.
let vsd_step = 0.05
let vsg_step = 0.02
dc vx $&vin 0 -0.02 vout $&vin @VOUT_LOW@ -0.05
let id = i(vout)
wrdata pass_table.txt v(x) v(vout) id

* SMALL SIGNAL AT THE LOADS
* gm and Cgd from the drain current, the gate's own capacitance from the gate current, gds from VOUT
dc vx 0 $&vin 1m
meas dc x_1m when i(vout)=1m
meas dc x_9m when i(vout)=9m
set x_1m = $&x_1m
set x_9m = $&x_9m
echo "pass_x_1m $x_1m"
echo "pass_x_9m $x_9m"
alter vx dc=$x_1m
alter vx acmag=1
alter vout acmag=0
ac lin 1 1meg 1meg
let gm = -real(i(vout))
let cgd = imag(i(vout)) / (2 * pi * 1meg)
let cgate = -imag(i(vx)) / (2 * pi * 1meg)
echo "pass_gm_1m $&gm"
echo "pass_cgd_1m $&cgd"
echo "pass_cgate_1m $&cgate"
alter vx acmag=0
alter vout acmag=1
ac lin 1 1meg 1meg
let gds = -real(i(vout))
echo "pass_gds_1m $&gds"

alter vx dc=$x_9m
alter vx acmag=1
alter vout acmag=0
ac lin 1 1meg 1meg
let gm = -real(i(vout))
let cgd = imag(i(vout)) / (2 * pi * 1meg)
let cgate = -imag(i(vx)) / (2 * pi * 1meg)
echo "pass_gm_9m $&gm"
echo "pass_cgd_9m $&cgd"
echo "pass_cgate_9m $&cgate"
alter vx acmag=0
alter vout acmag=1
ac lin 1 1meg 1meg
let gds = -real(i(vout))
echo "pass_gds_9m $&gds"
.endc
.end
