Dunrail quiescent current testbench
.include ../spice/dunrail.spice
.param vdd=1.8

* SOURCES
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 5u 0 5.001u {vdd})
ren ensource en 1k
vmode modesource 0 pwl(0 0 60u 0 60.001u {vdd})
rmode modesource mode 1k

xdut vin 0 vout ref en mode dunrail_routed

* The current is taken only where VOUT is within 3% of 1.2 V over the whole sample, because a bias
* that never started draws little and would pass.
.control
save i(vsupply) v(vout)
tran 20n 460u
set wr_singlescale
set wr_vecnames
wrdata supply.txt i(vsupply)
wrdata vout.txt v(vout)

* VOUT in each sample
meas tran vout_lp_high max v(vout) from=50u to=60u
meas tran vout_lp_low min v(vout) from=50u to=60u
meas tran vout_fast_high max v(vout) from=450u to=460u
meas tran vout_fast_low min v(vout) from=450u to=460u
let vout_lp_pct = max(vout_lp_high - 1.2, 1.2 - vout_lp_low) / 1.2 * 100
let vout_fast_pct = max(vout_fast_high - 1.2, 1.2 - vout_fast_low) / 1.2 * 100
print vout_lp_pct vout_fast_pct
if (vout_lp_pct > 3) | (vout_fast_pct > 3)
  echo "Error: VOUT is outside 3 % of 1.2 V where the current is taken, so the bias did not start"
end

* Supply current, flowing out of the source's positive node
meas tran supply_lp avg i(vsupply) from=50u to=60u
meas tran supply_fast avg i(vsupply) from=450u to=460u
let iq_lp_ua = -supply_lp * 1e6
let iq_fast_ua = -supply_fast * 1e6
print iq_lp_ua iq_fast_ua
.endc
.end
