Dunrail system testbench
.include ../spice/dunrail.spice
.param vdd=1.8

* SOURCES
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 20u 0 20.001u {vdd})
ren ensource en 1k
vmode modesource 0 pwl(0 0 140u 0 140.001u {vdd} 680u {vdd} 680.001u 0)
rmode modesource mode 1k

* LOAD
* 10 uA, 1 mA in low-power mode, then fast mode at 1 mA, 10 mA and 0.1 mA, then low-power at 0.1 mA.
* Each mode edge is given 400 us, the ready time of fast mode.
iload vout 0 pwl(0 0 20u 0 20.1u 10u 80u 10u 80.1u 1m 600u 1m 600.1u 10m 640u 10m 640.1u 0.1m)

xdut vin 0 vout ref en mode dunrail_routed

.control
save v(vout)
tran 20n 1090u
set wr_singlescale
set wr_vecnames
wrdata vout.txt v(vout)
echo "start_us band vout.txt 20e-6 80e-6 1.2 3" > figures.txt

* Settled level, the last 1 us of each load and mode
meas tran settled_10u avg v(vout) from=79u to=80u
meas tran settled_1m avg v(vout) from=139u to=140u
meas tran settled_fast_1m avg v(vout) from=599u to=600u
meas tran settled_fast_10m avg v(vout) from=639u to=640u
meas tran settled_fast_100u avg v(vout) from=679u to=680u
meas tran settled_100u avg v(vout) from=1089u to=1090u
let settled = vector(6)
let settled[0] = settled_10u
let settled[1] = settled_1m
let settled[2] = settled_fast_1m
let settled[3] = settled_fast_10m
let settled[4] = settled_fast_100u
let settled[5] = settled_100u
let vout_dev_pct = vecmax(abs(settled - 1.2)) / 1.2 * 100
print vout_dev_pct
.endc
.end
