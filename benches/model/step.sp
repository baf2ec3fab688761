Dunrail model comparison: load step on transistors
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dunrail.spice
.param fast=@FAST@ low=@LOW@ high=@HIGH@ tstep=@TSTEP@

* SOURCES
* EN and MODE rise with the supply at 5 us, so the bias starts in the mode selected, and the step comes
* once that mode is ready.
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 5u 0 5.001u {vdd})
ren ensource en 1k
vmode modesource 0 pwl(0 0 5u 0 5.001u {vdd*fast})
rmode modesource mode 1k

* LOAD
* LOW from 20 us, HIGH with a 100 ns edge at tstep and back to LOW 10 us later
iload vout 0 pwl(0 0 15u 0 20u {low} {tstep} {low} {tstep+100n} {high} {tstep+10u} {high} {tstep+10.1u} {low})

xdut vin 0 vout ref en mode dunrail_routed

.control
save v(vout)
tran 5n @STOP@ 0 20n
meas tran vout_step find v(vout) at=@TSTEP@
meas tran vout_lowest min v(vout) from=@TSTEP@ to=@TBACK@
meas tran vout_before avg v(vout) from=@TBEFORE@ to=@TSTEP@
let undershoot = (vout_step - vout_lowest) * 1000
echo "transistor_undershoot_mv $&undershoot"
echo "transistor_vout_before $&vout_before"
.endc
.end
