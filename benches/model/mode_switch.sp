Dunrail model comparison: mode change on transistors
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dunrail.spice

* SOURCES AND LOAD
* As the modeswitch bench: 1 mA, MODE from low to high at 40 us. The run stops once the bias ramp has
* ended, rather than at 600 us.
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 5u 0 5.001u {vdd})
ren ensource en 1k
vmode modesource 0 pwl(0 0 40u 0 40.001u {vdd})
rmode modesource mode 1k
iload vout 0 pwl(0 0 20u 0 25u 1m)

xdut vin 0 vout ref en mode dunrail_routed

.control
save v(vout)
tran 20n @STOP@
meas tran vout_before avg v(vout) from=35u to=40u
meas tran level avg v(vout) from=39.9u to=40u
meas tran after_high max v(vout) from=40u to=@STOP@
meas tran after_low min v(vout) from=40u to=@STOP@
let dv_mv = max(after_high - level, level - after_low) * 1e3
echo "transistor_mode_dv_mv $&dv_mv"
echo "transistor_vout_before $&vout_before"
.endc
.end
