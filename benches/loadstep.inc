.param vdd=1.8 tmode=5u ten=5u ready=95u

* SOURCES
* MODE rises at tmode and EN at ten; the step comes ready after the later of the two. By default both
* rise with the supply, so the bias starts in fast mode.
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren ensource en 1k
vmode modesource 0 pwl(0 0 {tmode} 0 {tmode+1n} {vdd})
rmode modesource mode 1k
* The step's time, carried into the control section as a node voltage
.param tstep={max(tmode,ten)+ready}
vtiming timing 0 {tstep}
rtiming timing 0 1k

* LOAD
* 1 mA from 20 us, then 9 mA with a 100 ns edge and back to 1 mA 10 us later
iload vout 0 pwl(0 0 15u 0 20u 1m {tstep} 1m {tstep+100n} 9m {tstep+10u} 9m {tstep+10.1u} 1m)

.control
op
let t_end = v(timing) + 20e-6
save v(vout) v(timing)
tran 5n $&t_end 0 20n
let t_step = v(timing)[0]
let t_before = t_step - 5e-6
let t_back = t_step + 10e-6
let t_end = t_step + 20e-6
set wr_singlescale
set wr_vecnames
wrdata vout.txt v(vout)
echo "settle_ns settle vout.txt $&t_step $&t_back 1" > figures.txt

* VOUT must regulate before the step
meas tran before_high max v(vout) from=$&t_before to=$&t_step
meas tran before_low min v(vout) from=$&t_before to=$&t_step
let before_step_pct = max(before_high - 1.2, 1.2 - before_low) / 1.2 * 100
print before_step_pct
if before_step_pct > 3
  echo "Error: VOUT is outside 3 % of 1.2 V before the step, so the step means nothing"
end

* Undershoot from the level just before the rising edge, overshoot from the level before the falling one
let t_level = t_step - 100e-9
let t_back_level = t_back - 100e-9
meas tran level avg v(vout) from=$&t_level to=$&t_step
meas tran lowest min v(vout) from=$&t_step to=$&t_back
meas tran back_level avg v(vout) from=$&t_back_level to=$&t_back
meas tran back_high max v(vout) from=$&t_back to=$&t_end
meas tran back_low min v(vout) from=$&t_back to=$&t_end
let undershoot_mv = (level - lowest) * 1e3
let overshoot_mv = max(back_high - back_level, back_level - back_low) * 1e3
print undershoot_mv overshoot_mv
.endc
