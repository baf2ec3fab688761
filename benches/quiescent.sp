Dunrail quiescent current testbench
.include ../spice/dunrail.spice
.param vdd=1.8

* SOURCES
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 5u 0 5.001u {vdd})
ren ensource en 1k
vmode modesource 0 pwl(0 0 60u 0 60.001u {vdd})
rmode modesource mode 1k

xdut vin 0 vout ref en mode dunrail

* The current is taken only where VOUT is within 3% of 1.2 V over the whole sample, because a bias
* that never started draws little and would pass.
.control
save i(vsupply) v(vout)
tran 20n 460u
set wr_singlescale
set wr_vecnames
wrdata supply.txt i(vsupply)
wrdata vout.txt v(vout)
echo "vout_lp_pct regulated vout.txt 50e-6 60e-6 1.2 3" > figures.txt
echo "vout_fast_pct regulated vout.txt 450e-6 460e-6 1.2 3" >> figures.txt
echo "iq_lp_ua mean supply.txt 50e-6 60e-6 -1e6" >> figures.txt
echo "iq_fast_ua mean supply.txt 450e-6 460e-6 -1e6" >> figures.txt
.endc
.end
