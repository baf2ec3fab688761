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
* fast mode, 1 mA, then 9 mA at 100 us with a 100 ns edge, back to 1 mA at 110 us
iload vout 0 pwl(0 0 20u 0 25u 1m 100u 1m 100.1u 9m 110u 9m 110.1u 1m)

xdut vin 0 vout ref en mode dunrail

.control
save v(vout)
tran 5n 120u
set wr_singlescale
set wr_vecnames
wrdata vout.txt v(vout)
echo "undershoot_mv undershoot vout.txt 100e-6 110e-6 1" > figures.txt
echo "settle_ns settle vout.txt 100e-6 110e-6 1" >> figures.txt
echo "overshoot_mv excursion vout.txt 110e-6 120e-6" >> figures.txt
.endc
.end
