Dunrail divider tap testbench

* VOUT at 1.2 V through a small source resistance. FB drives only the input gate of the first stage, so it
* is left unloaded.
vsource supply 0 dc 1.2
rsource supply vout 10
xdivider vout fb 0 dunrail_divider

.control
op
let tap_error_pct = abs(v(fb) / v(vout) - 0.75) / 0.75 * 100
print tap_error_pct
.endc

.end
