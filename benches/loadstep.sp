Dunrail load step testbench
.include ../spice/dunrail.spice
.param vdd=1.8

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
* fast mode, 1 mA, then 9 mA at 60 us with a 100 ns edge, back to 1 mA at 70 us
iload vout 0 pwl(0 0 20u 0 25u 1m 60u 1m 60.1u 9m 70u 9m 70.1u 1m)

xdut vin 0 vout ref en mode dunrail

.control
save v(vout)
tran 5n 80u
set wr_singlescale
set wr_vecnames
wrdata vout.txt v(vout)
echo "undershoot_mv undershoot vout.txt 60e-6 70e-6 1" > figures.txt
echo "settle_ns settle vout.txt 60e-6 70e-6 1" >> figures.txt
echo "overshoot_mv excursion vout.txt 70e-6 80e-6" >> figures.txt
.endc
.end
