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

xdut vin 0 vout ref en mode dunrail

.control
save v(vout)
tran 20n 220u 0 200n
set wr_singlescale
set wr_vecnames
wrdata vout.txt v(vout)
echo "lp_dev_pct worst vout.txt 1.2 30e-6 40e-6 50e-6 60e-6 70e-6 80e-6 90e-6 100e-6" > figures.txt
echo "fast_dev_pct worst vout.txt 1.2 150e-6 160e-6 170e-6 180e-6 190e-6 200e-6 210e-6 220e-6" >> figures.txt
.endc
.end
