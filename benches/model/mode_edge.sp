Dunrail model parameters: current at X after a mode edge, loop open
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dunrail.spice
.param xheld=@XHELD@ edge=@EDGE@

* MODE rises at EDGE with X, VOUT and FB held, as in the ramp deck. With X held at the 1 mA gate voltage
* the source of X takes M11 and M6 less M9, so the difference of the two paths of ICG. With X held at 0 V,
* A falls to 0 V with it, M9, M10 and M8 carry nothing, and the source takes M11 and M6 alone.
vsupply vin 0 {vdd}
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 {vdd}
ren ensource en 1k
vmode modesource 0 pwl(0 0 {edge} 0 {edge+1n} {vdd})
rmode modesource mode 1k
vx x 0 {xheld}
vout out 0 1.2
vfb fb 0 0.9
xedge vin 0 out ref en mode x vin fbe fb dunrail_open

.control
save i(vx)
tran 100n @STOP@
meas tran before avg i(vx) from=@BEFORE@ to=@EDGE@
echo "edge_before $&before"
set wr_singlescale
wrdata @DATA@ i(vx)
.endc
.end
