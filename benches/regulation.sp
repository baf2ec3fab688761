Dunrail regulation testbench
.include ../spice/dunrail.spice
.param vdd=1.8

* SOURCES
* Low-power mode first. EN then drops for 2 us while MODE rises, so the regulator restarts in fast mode
* (the mode is taken at once while disabled) and is measured after its 40 us ready time. A MODE edge while
* running would take 400 us to be ready and triple the run.
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 5u 0 5.001u {vdd} 101u {vdd} 101.001u 0 103u 0 103.001u {vdd})
ren ensource en 1k
vmode modesource 0 pwl(0 0 102u 0 102.001u {vdd})
rmode modesource mode 1k

* LOAD
* low-power mode 0, 10 uA, 0.1 mA, 1 mA; fast mode 1 mA, 10 mA, 0.1 mA, 0; edges of 1 us
iload vout 0 pwl(0 0 40u 0 41u 10u 60u 10u 61u 0.1m 80u 0.1m 81u 1m 160u 1m 161u 10m 180u 10m 181u 0.1m 200u 0.1m 201u 0)

xdut vin 0 vout ref en mode dunrail_routed

.control
save v(vout)
tran 20n 220u 0 200n
set wr_singlescale
set wr_vecnames
wrdata vout.txt v(vout)

* Settled level, the last 1 us of each load
meas tran lp_0 avg v(vout) from=39u to=40u
meas tran lp_10u avg v(vout) from=59u to=60u
meas tran lp_100u avg v(vout) from=79u to=80u
meas tran lp_1m avg v(vout) from=99u to=100u
meas tran fast_1m avg v(vout) from=159u to=160u
meas tran fast_10m avg v(vout) from=179u to=180u
meas tran fast_100u avg v(vout) from=199u to=200u
meas tran fast_0 avg v(vout) from=219u to=220u
* Indexed, because compose takes the values as printed, to six digits
let lp_settled = vector(4)
let lp_settled[0] = lp_0
let lp_settled[1] = lp_10u
let lp_settled[2] = lp_100u
let lp_settled[3] = lp_1m
let fast_settled = vector(4)
let fast_settled[0] = fast_1m
let fast_settled[1] = fast_10m
let fast_settled[2] = fast_100u
let fast_settled[3] = fast_0
let lp_dev_pct = vecmax(abs(lp_settled - 1.2)) / 1.2 * 100
let fast_dev_pct = vecmax(abs(fast_settled - 1.2)) / 1.2 * 100
print lp_dev_pct fast_dev_pct
.endc
.end
