Dunrail pass cell dropout testbench
.param vdd=1.5

* SOURCES
* The first stage holds X at its floor through its own output resistance. The bias keeps ENB low and
* feeds the bleed current of fast mode, 9.5 uA from MO5.
vsupply vin 0 {vdd}
vx xsource 0 0.3
rx xsource x 10k
venb enbsource 0 0
renb enbsource enb 1k
ibleed vin ibleed 9.5u

* LOAD
iload vout 0 10m

xdut vin 0 x vout ibleed enb dunrail_pass

.control
tran 10n 10u

* VOUT over the last 2 us, which must hold still
let vout_v = 0
let vout_high = 0
let vout_low = 0
meas tran vout_v avg v(vout) from=8u to=10u
meas tran vout_high max v(vout) from=8u to=10u
meas tran vout_low min v(vout) from=8u to=10u
if (vout_v <= 0) | (vout_high <= 0) | (vout_low <= 0)
  echo "Error: VOUT was not measured"
end
if vout_high - vout_low > 1m
  echo "Error: VOUT is still moving where it is taken"
end
print vout_v
.endc
.end
