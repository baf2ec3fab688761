Dunrail model comparison: dropout on transistors
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dunrail.spice

* SOURCES
* Fast mode at 10 mA from 25 us. The bench runs it only where VIN is 1.5 V.
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 5u 0 5.001u {vdd})
ren ensource en 1k
vmode modesource 0 pwl(0 0 5u 0 5.001u {vdd})
rmode modesource mode 1k
iload vout 0 pwl(0 0 20u 0 25u 10m)

xdut vin 0 vout ref en mode dunrail_routed

.control
save v(vout)
tran 20n 100u
meas tran vout_dropout avg v(vout) from=90u to=100u
echo "transistor_vout_dropout $&vout_dropout"
.endc
.end
