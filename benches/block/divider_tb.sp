dunrail_divider block bench
* Needs build/netlist/dunrail_divider.spice, netlisted from xschem/dunrail_divider.sch with .subckt and .ends uncommented.
* Only the resistor corner matters here: run the slow corner with section hh and the fast one with ll. The mismatch
* loop spreads only under a section with mismatch on (tt_mm), and prints zero spread otherwise. Under tt_mm the
* first two steps see one unseeded draw.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/dunrail_divider.spice

.param vdd=1.8
.temp 27

* OUTPUT AND DIVIDER
* VOUT is a 1.2 V source. FB drives only the input gate of the first stage, so it has no DC load here.
vout vout 0 dc 1.2 ac 1
xdivider vout fb 0 dunrail_divider

.control
set num_threads=1

* STEP 1: ratio, current and VOUT at which FB meets the 0.9 V reference
op
let ratio = v(fb) / v(vout)
let divider_current = -i(vout)
let divider_resistance = v(vout) / divider_current
let vout_at_ref = 0.9 / ratio
print ratio divider_current divider_resistance vout_at_ref

* STEP 2: FB bandwidth from the resistors' own capacitance
ac dec 20 1meg 100g
let gain = vdb(fb)
let floor_db = gain[0] - 3
set floor_db = $&floor_db
meas ac fb_bandwidth when gain=$floor_db fall=1

* STEP 3: mismatch, 30 fixed seeds
* The loop's vectors live in the const plot, because every op opens a new plot.
setplot const
let samples = 30
let vout_samples = vector(30)
let index = 0
while index < samples
  let seed = index + 1
  setseed $&seed
  reset
  op
  let vout_samples[index] = 0.9 * v(vout) / v(fb)
  let index = index + 1
end
let vout_mean = mean(vout_samples)
let vout_sigma = sqrt(mean((vout_samples - vout_mean)^2) * samples / (samples - 1))
let vout_3sigma = 3 * vout_sigma
let vout_spread = vecmax(vout_samples) - vecmin(vout_samples)
print vout_mean vout_sigma vout_3sigma vout_spread
.endc

.end
