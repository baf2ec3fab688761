Dunrail dropout testbench
.include ../spice/dunrail.spice
.param vdd=1.5

* SOURCES
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 5u 0 5.001u {vdd})
ren ensource en 1k
vmode modesource 0 pwl(0 0 5u 0 5.001u {vdd})
rmode modesource mode 1k

* LOAD
iload vout 0 pwl(0 0 20u 0 25u 10m)

xdut vin 0 vout ref en mode dunrail_routed

.control
save v(vout)
tran 20n 100u
set wr_singlescale
set wr_vecnames
wrdata vout.txt v(vout)
meas tran settled avg v(vout) from=99u to=100u
let dev_pct = abs(settled - 1.2) / 1.2 * 100
print dev_pct
.endc
.end
