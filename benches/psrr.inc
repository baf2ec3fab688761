.param vdd=1.8

* SOURCES
* The operating point is checked before the AC run, because the bias has no supply ramp here.
vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 {vdd}
ren ensource en 1k
vmode modesource 0 {vdd}
rmode modesource mode 1k

* LOAD
iload vout 0 10m

.control
op
let vout_op = v(vout)
print vout_op
if (vout_op < 1.1) | (vout_op > 1.3)
  echo "Error: the operating point does not regulate, so the AC run means nothing"
end
ac dec 40 1k 100meg
let rejection = -db(v(vout)/v(supply))
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_1m_db find rejection at=1meg
meas ac psrr_least_db min rejection from=100k to=10meg
.endc
