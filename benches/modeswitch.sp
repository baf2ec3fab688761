Dunrail mode switch testbench
.include ../spice/dunrail.spice
.param vdd=1.8

* SOURCES
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 5u 0 5.001u {vdd})
ren ensource en 1k
vmode modesource 0 pwl(0 0 40u 0 40.001u {vdd})
rmode modesource mode 1k

* LOAD
iload vout 0 pwl(0 0 20u 0 25u 1m)

xdut vin 0 vout ref en mode dunrail

.control
save v(vout)
tran 10n 140u
set wr_singlescale
set wr_vecnames
wrdata vout.txt v(vout)
echo "dv_mv excursion vout.txt 40e-6 140e-6" > figures.txt
.endc
.end
