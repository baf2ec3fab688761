dunrail_bias block bench
* Run from the project root after make netlist.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/dunrail_bias.spice

.param vdd=1.8
.param ramp=100n
.param shift=0
.temp 27
* Gear integration, because the trapezoidal rule rings by several uA on the supply current here and
* spoils the start-up figure.
.option method=gear

* SUPPLY AND CONTROLS
* EN rises with VIN, drops at 1 ms and comes back at 1.4 ms. MODE is high from 0.4 to 0.7 ms and again
* from 1.1 ms, so the enable edge at 1.4 ms also starts the bias in fast mode. The mode edges take tens of us. The slow ramp moves these
* events out of its window with shift.
vsup vsupply 0 pwl(0 0 {ramp} {vdd})
rsup vsupply vin 0.5
ven en_source 0 pwl(0 0 {ramp} {vdd} {shift+1000u} {vdd} {shift+1000.001u} 0 {shift+1400u} 0 {shift+1400.001u} {vdd})
ren en_source en 1k
vmode mode_source 0 pwl(0 0 {shift+400u} 0 {shift+400.001u} {vdd} {shift+700u} {vdd} {shift+700.001u} 0
+ {shift+1100u} 0 {shift+1100.001u} {vdd})
rmode mode_source mode 1k

* DEVICE UNDER TEST
xbias vin 0 en mode itail icg irep ibleed enb fast fastb dunrail_bias

* NEXT-STAGE LOADS
vtail itail tail_load 0
xtail tail_load tail_load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcg icg cg_load 0
xcg cg_load cg_load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrep irep rep_load 0
xrep rep_load rep_load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vbleed ibleed bleed_load 0
xbleed bleed_load bleed_load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcfast fast 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcfastb fastb 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7

.control
set num_threads=1
save vin fast fastb i(vsup) i(vtail) i(vcg) i(vbleed)

* STEP 1: 100 NS RAMP, BOTH MODES, DISABLE AND ENABLE
tran 50n 1800u
let isup = -i(vsup)
let vfinal = vecmax(v(vin))

* Settled currents, averaged over 5 us windows
meas tran itail_lp avg i(vtail) from=300u to=350u
meas tran icg_lp avg i(vcg) from=300u to=350u
meas tran ibleed_lp avg i(vbleed) from=300u to=350u
meas tran isup_lp avg isup from=300u to=350u
meas tran fast_lp avg v(fast) from=300u to=350u
meas tran fastb_lp avg v(fastb) from=300u to=350u
meas tran itail_fast avg i(vtail) from=600u to=650u
meas tran icg_fast avg i(vcg) from=600u to=650u
meas tran ibleed_fast avg i(vbleed) from=600u to=650u
meas tran isup_fast avg isup from=600u to=650u
meas tran fast_fast avg v(fast) from=600u to=650u
meas tran fastb_fast avg v(fastb) from=600u to=650u
meas tran itail_off avg i(vtail) from=1300u to=1350u
meas tran icg_off avg i(vcg) from=1300u to=1350u
meas tran ibleed_off avg i(vbleed) from=1300u to=1350u
meas tran isup_off avg isup from=1300u to=1350u
meas tran fast_off avg v(fast) from=1300u to=1350u
meas tran fastb_off avg v(fastb) from=1300u to=1350u
meas tran itail_en avg i(vtail) from=1700u to=1750u
meas tran icg_en avg i(vcg) from=1700u to=1750u
meas tran isup_en avg isup from=1700u to=1750u
let own_lp = isup_lp - itail_lp - icg_lp - ibleed_lp
let own_fast = isup_fast - itail_fast - icg_fast - ibleed_fast

* FAST and FASTB edges, 10 to 90 %
let low = 0.1 * vfinal
let high = 0.9 * vfinal
meas tran fast_rise trig v(fast) val=low rise=1 td=390u targ v(fast) val=high rise=1 td=390u
meas tran fastb_fall trig v(fastb) val=high fall=1 td=390u targ v(fastb) val=low fall=1 td=390u
meas tran fast_fall trig v(fast) val=high fall=1 td=690u targ v(fast) val=low fall=1 td=690u
meas tran fastb_rise trig v(fastb) val=low rise=1 td=690u targ v(fastb) val=high rise=1 td=690u

* Output currents through the mode edges
* The ICG to ITAIL ratio is 1.25 in both modes, so its spread shows whether the two ramp together.
let tail_half = (itail_lp + itail_fast) / 2
meas tran tail_up when i(vtail)=tail_half rise=1 td=390u
meas tran tail_down when i(vtail)=tail_half fall=1 td=690u
let tail_up = tail_up - 400u
let tail_down = tail_down - 700u
let ratio = i(vcg) / i(vtail)
meas tran ratio_max max ratio from=400u to=500u
meas tran ratio_min min ratio from=400u to=500u
meas tran ratio_max_down max ratio from=700u to=800u
meas tran ratio_min_down min ratio from=700u to=800u
meas tran tail_dip min i(vtail) from=400u to=500u

* Start-up: last sample outside 10 % of the settled supply current, after VIN reaches 95 %
meas tran t95 when v(vin)=0.95*vfinal rise=1
let outside = (abs(isup - isup_lp) gt 0.1 * isup_lp) * (time lt 350u)
let start_100n = vecmax(outside * time) - t95
if start_100n < 0
  let start_100n = 0
end
let outside_en = (abs(isup - isup_en) gt 0.1 * isup_en) * (time gt 1400u)
let start_en = vecmax(outside_en * time) - 1400u
if start_en < 0
  let start_en = 0
end

echo "RESULTS 100 NS RAMP"
print itail_lp icg_lp ibleed_lp isup_lp own_lp fast_lp fastb_lp
print itail_fast icg_fast ibleed_fast isup_fast own_fast fast_fast fastb_fast
print itail_off icg_off ibleed_off isup_off fast_off fastb_off
print itail_en icg_en isup_en
print fast_rise fastb_fall fast_fall fastb_rise
print tail_up tail_down tail_dip ratio_min ratio_max ratio_min_down ratio_max_down
print t95 start_100n start_en

* STEP 2: 100 US RAMP WITH EN RISING WITH VIN
reset
alterparam ramp=100u
alterparam shift=200u
reset
tran 20n 140u
let isup = -i(vsup)
let vfinal = vecmax(v(vin))
meas tran t95_slow when v(vin)=0.95*vfinal rise=1
meas tran isup_slow avg isup from=130u to=135u
let outside = abs(isup - isup_slow) gt 0.1 * isup_slow
let start_100u = vecmax(outside * time) - t95_slow
if start_100u < 0
  let start_100u = 0
end
echo "RESULTS 100 US RAMP"
print t95_slow isup_slow start_100u
.endc

.end
