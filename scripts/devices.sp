* Dunrail single-device characterisation for the sizing script

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* GATE DRIVE
vg g 0 0
eneg gn 0 g 0 -1

* DEVICES
* PMOS run with the source and bulk at ground, so every voltage is negated.
* pfet_01v8 is MP's type and length, biased at MP's dropout Vsd of 0.3 V.
vdnlvt dnlvt 0 0.6
xmnlvt dnlvt g 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vdnstd dnstd 0 0.6
xmnstd dnstd g 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vdplvt dplvt 0 -0.6
xmplvt dplvt gn 0 0 sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vdpstd dpstd 0 -0.3
xmpstd dpstd gn 0 0 sky130_fd_pr__pfet_01v8 W=10 L=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(g) i(vdnlvt) i(vdnstd) i(vdplvt) i(vdpstd)
.save @m.xmnlvt.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xmnstd.msky130_fd_pr__nfet_01v8[cgg]
.save @m.xmplvt.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xmpstd.msky130_fd_pr__pfet_01v8[cgg]

.control
set num_threads=1
set celsius = 27
option temp=$celsius
dc vg 0 1.8 0.002

* EKV EXTRACTION
* n comes from the peak of gm/Id above 1 nA per square, because leakage and the
* short pfet's slow subthreshold tail distort it lower down. Ispec is the current
* where gm/Id has fallen to (1 - 1/e) of the peak (IC = 1), Vth is where
* IC = ln(2)^2, and theta compares the current 0.3 V above Vth with plain EKV.
let ut = 8.617333e-5*($celsius + 273.15)
let cgg_nlvt = @m.xmnlvt.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cgg_nstd = @m.xmnstd.msky130_fd_pr__nfet_01v8[cgg]
let cgg_plvt = @m.xmplvt.msky130_fd_pr__pfet_01v8_lvt[cgg]
let cgg_pstd = @m.xmpstd.msky130_fd_pr__pfet_01v8[cgg]
let squares_nlvt = 10
let squares_nstd = 10
let squares_plvt = 10
let squares_pstd = 10/0.18
let vds_nlvt = 0.6
let vds_nstd = 0.6
let vds_plvt = 0.6
let vds_pstd = 0.3
foreach dev nlvt nstd plvt pstd
  let cgg = cgg_$dev
  let squares = squares_$dev
  let vds = vds_$dev
  let area = 100/squares
  let id = abs(i(vd$dev))
  let gmid = deriv(id)/id
  let peak = vecmax(gmid*(id gt 1e-9*squares))
  let slope = 1/(ut*peak)
  let knee = gmid - 0.632*peak
  meas dc ione find id when knee=0 fall=1
  let ispec = ione/squares
  let ithreshold = 0.4805*ione
  meas dc vth find v(g) when id=$&ithreshold
  let vprobe = vth + 0.3
  meas dc iprobe find id at=$&vprobe
  meas dc cprobe find cgg at=$&vprobe
  let vf = 0.3/(slope*ut)
  let vr = (0.3 - slope*vds)/(slope*ut)
  let iekv = ione*(ln(1 + exp(vf/2))^2 - ln(1 + exp(vr/2))^2)
  let theta = (iekv/iprobe - 1)/0.3
  let cgg_area = abs(cprobe)/area
  echo RESULT $dev vth $&vth n $&slope ispec $&ispec theta $&theta cgg $&cgg_area
end

* MP SIZING POINT
* Vsg 1.2 V and Vsd 0.3 V, scaled from 10 um to 1850 um
dc vg 1.2 1.2 0.1
let mp = abs(i(vdpstd))*185
echo RESULT mp_sizing_point $&mp
.endc
.end
