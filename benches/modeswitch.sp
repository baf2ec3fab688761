Dunrail mode switch testbench
.include ../spice/dunrail.spice
.param vdd=1.8 rising=1 iload=1m

* SOURCES
* MODE changes at 40 us. Falling from fast mode, MODE is high from the start, so the bias starts in fast
* mode.
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 pwl(0 0 5u 0 5.001u {vdd})
ren ensource en 1k
vmode modesource 0 pwl(0 0 5u {vdd*(1-rising)} 40u {vdd*(1-rising)} 40.001u {vdd*rising})
rmode modesource mode 1k

* LOAD
iload vout 0 pwl(0 0 20u 0 25u {iload})

xdut vin 0 vout ref en mode dunrail_routed

.control
save v(vout)
tran 20n 600u
set wr_singlescale
set wr_vecnames
wrdata vout.txt v(vout)
echo "outside_ns outside vout.txt 40e-6 600e-6 1.2 3" > figures.txt

* VOUT must regulate before the edge
meas tran before_high max v(vout) from=35u to=40u
meas tran before_low min v(vout) from=35u to=40u
let before_edge_pct = max(before_high - 1.2, 1.2 - before_low) / 1.2 * 100
print before_edge_pct
if before_edge_pct > 3
  echo "Error: VOUT is outside 3 % of 1.2 V before the mode edge, so the excursion means nothing"
end

* Largest excursion from the level just before the edge
meas tran level avg v(vout) from=39.9u to=40u
meas tran after_high max v(vout) from=40u to=600u
meas tran after_low min v(vout) from=40u to=600u
let dv_mv = max(after_high - level, level - after_low) * 1e3
print dv_mv
.endc
.end
