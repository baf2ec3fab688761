Dunrail quiescent current curve
.include ../../spice/dunrail.spice
.param vdd=1.8

* SOURCES
* Low-power mode first, then MODE rises at 60 us and fast mode is read after its 400 us ready time.
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 5u 0 5.001u {vdd})
ren ensource en 1k
vmode modesource 0 pwl(0 0 60u 0 60.001u {vdd})
rmode modesource mode 1k

xdut vin 0 vout ref en mode dunrail_routed

* The current is taken only where VOUT is within 3 % of 1.2 V, because a bias that never started draws
* little.
.control
save i(vsupply) v(vout)
tran 20n 460u
meas tran vout_lp_least min v(vout) from=50u to=60u
meas tran vout_lp_most max v(vout) from=50u to=60u
meas tran vout_fast_least min v(vout) from=450u to=460u
meas tran vout_fast_most max v(vout) from=450u to=460u
if (vout_lp_least < 1.164) | (vout_lp_most > 1.236) | (vout_fast_least < 1.164) | (vout_fast_most > 1.236)
  echo "Error: VOUT is outside 3 % of 1.2 V where the current is taken"
end
meas tran supply_lp avg i(vsupply) from=50u to=60u
meas tran supply_fast avg i(vsupply) from=450u to=460u
let iq_lp_ua = -supply_lp * 1e6
let iq_fast_ua = -supply_fast * 1e6
print iq_lp_ua iq_fast_ua
.endc
.end
