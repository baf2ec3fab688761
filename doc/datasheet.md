# Dunrail datasheet

Dunrail is a capless low-dropout regulator for the synthesizer and divider supply of a 2.4 GHz radio in
SKY130. It regulates 1.2 V from a 1.5 to 1.98 V input with 100 pF of on-chip MIM capacitance at the output.
A low-power mode serves loads up to 1 mA and a fast mode loads up to 10 mA. The loop is compensated
indirectly: Cc runs from VOUT to the source A of the common-gate device M9, whose drain is the pass gate X,
so Cc never loads X.

Every block is drawn, and the whole regulator is one macro. Each figure below names its run and one of
these views:
- leaves extracted, where the core, the pass cell, the divider and the output capacitor each ran from their
  own extracted layout (capacitance only), with the capacitance of the macro's routes between them
- whole macro extracted, where the macro ran from its own extraction as one cell
- extracted, where one drawn block ran alone from its extraction; figures of runs made before the leaves
  were drawn say "core extracted", where only the core was, with estimated wire loads between it and the
  schematic leaves
- schematic, where every cell ran from the schematic
- model, from the real-number SystemVerilog model
- model against leaves extracted (or against extracted, in earlier runs), where the model is compared with
  the transistors at the same corner

The model's figures here are its agreement with the transistors, in the rows judged on the model bench, and
the curve of the undershoot against the load edge, which only the model draws.

## Pins

The macro is 416.7 by 415.075 um (0.173 mm2), a LEF block whose pins all lie on its left and bottom edges.

| Pin | Direction | Side | Layer | Function |
|---|---|---|---|---|
| VIN | supply | left | metal5, 16 um | input, 1.5 to 1.98 V |
| VSS | supply | left | metal4, 22 um | ground |
| VOUT | output | left | metal5, 16 um | 1.2 V, 100 pF on chip, no external capacitor |
| REF | input | bottom | metal3 | 0.9 V reference; draws no DC current |
| EN | input | bottom | metal3 | CMOS level of the VIN domain; low turns the bias off and pulls the pass gate to VIN |
| MODE | input | bottom | metal3 | CMOS level of the VIN domain; low selects low-power mode, high selects fast mode |

Sides, layers and widths are those of `build/layout/dunrail.lef`, which `make layout` writes from
`layout/dunrail.tcl` with Magic's `lef write`.

## Operating conditions

| Condition | Low-power mode | Fast mode |
|---|---|---|
| Input voltage VIN | 1.5 to 1.98 V | 1.5 to 1.98 V |
| Temperature | -40 to 85 C | -40 to 85 C |
| Load current | 0 to 1 mA | 0 to 10 mA |
| Load step | not specified | 1 to 9 mA with 100 ns edges, from the ready time on |
| MODE | low (0 V) | high (VIN) |
| EN | high (VIN) to regulate, low (0 V) to turn off | the same |
| REF | 0.9 V | 0.9 V |
| Output capacitor | 100 pF of cap_mim_m3_1 on chip, no external capacitor | the same |

Every testbench drives REF from 0.9 V through 10 kOhm, and EN and MODE from 0 V or VIN through 1 kOhm with
1 ns edges. Levels between the rails are not characterised. The phase-margin rows cover 10 uA to 1 mA in
low-power mode and 0.1 to 10 mA in fast mode. Lighter loads are covered by the accuracy rows only.

## Operation

The output is four thirds of REF, so 1.2 V for REF at 0.9 V. The divider is a plain three-quarter tap of four equal units.

MODE scales the bias currents of the first stage by about four (as sized, the tail from 2 to 8 uA and the
common-gate branch from 30 to 130 uA), and turns on a sink of about 120 uA on VOUT that keeps the pass
device's least current up in fast mode. A change of MODE while the regulator runs goes through slow, shaped
edges, so the loop stays settled through it. At 1 mA the supply current has moved 10 % of the way to its
fast-mode value 84 us after MODE rises and 90 % after 120 us. After MODE falls it is 90 % of the way down
after 88 us (mode_change plot deck at tt, core extracted, commit 7d82ba6).

| Fast-mode ready time | After | Condition |
|---|---|---|
| 400 us | MODE rises, EN high | loads up to 10 mA and the 1 to 9 mA step may be applied |
| 40 us | EN rises, MODE already high | the same |

While EN is low, and while the bias reference starts, the bias takes the level of MODE at once, so an
enable with MODE high starts in fast mode. Loads of fast mode must wait for the ready time.

With EN low the bias is off, X is pulled to VIN and the output falls to 0 V through the divider. When EN
rises, the pull-up on the pass gate is released slowly. While the bias settles, X is held at VIN by the
first stage itself. At power-up and at every enable the bias's KICK arms a sense on the common-gate source
M11, and until M11 carries 90 % of its final current the sense keeps MXH on, which holds X at VIN, and
speeds the slew of M11's gate line. M10, the common-gate sink at A, follows its bias within a microsecond,
while M11's gate line takes several, so without the hold M10's current would pull X down through M9 and
drive VOUT to VIN. Once the sense releases, MXH turns fully off and the loop takes X from VIN down to its
operating point, so VOUT rises to 1.2 V from below.

EN and MODE are decoded by transistors inside the bias, which is drawn with the core. There is no clocked
logic, so no digital flow is run.

## Characteristics

Worst figure of each row over the corners tt (1.8 V, 27 C), ss_cold (1.5 V, -40 C, high R and C) and
ff_hot (1.98 V, 85 C, low R and C), and over the input limits and temperature ends that the row asks for.
The phase margin is the lower of two double-injection probes, one at FB and one at X. The table is
generated by `scripts/results.tcl` from the whole sign-off runs that it names, and is not edited by hand.

<!-- results: generated by scripts/results.tcl, do not edit by hand -->

Generated by scripts/results.tcl from the spec/table.md and spec/values.csv of whole `signoff run` of each configuration in `CI=true bash .ci/run` in a clean clone, 2026-12-26, on commit d33f975. Each figure is the worst place of its row, as signoff judged it.

| Configuration | Row | Figure (bench) | Limit | Worst | View | Where | Status |
|---|---|---|---|---|---|---|---|
| dunrail | function_tt | vout_dev_pct (system) | at most 3 % | 0.385 % | leaves extracted | tt | met |
| dunrail | function | vout_dev_pct (system) | at most 3 % | 1.02 % | leaves extracted | ff_hot | met |
| dunrail | startup | start_us (system) | at most 50 us | 18.69 us | leaves extracted | ss_cold | met |
| dunrail | bias_startup | start_us (core_startup) | at most 20 us | 10.92 us | leaves extracted | ss_cold | met |
| dunrail | vout_lp | lp_dev_pct (regulation) | at most 3 % | 1.31 % | leaves extracted | ff_hot temp=85 vdd=1.98 | met |
| dunrail | vout_fast | fast_dev_pct (regulation) | at most 3 % | 1.27 % | leaves extracted | ff_hot temp=85 vdd=1.98 | met |
| dunrail | vout_lp_mismatch | lp_dev_pct (regulation) | at most 3 % | 2.22 % | leaves extracted | ff_hot vdd=1.98 sample 21 | met |
| dunrail | vout_fast_mismatch | fast_dev_pct (regulation) | at most 3 % | 1.96 % | leaves extracted | ff_hot vdd=1.98 sample 21 | met |
| dunrail | dropout | dev_pct (dropout) | at most 3 % | 0.755 % | leaves extracted | ss_cold | met |
| dunrail | pm_fast | pm_deg (stability) | at least 45 deg | 51.53 deg | leaves extracted | ff_hot fast=1 iload=100u | met |
| dunrail | pm_lp | pm_deg (stability) | at least 45 deg | 49.54 deg | leaves extracted | ff_hot fast=0 iload=10u | met |
| dunrail | step_undershoot | undershoot_mv (loadstep) | at most 200 mV | 77.38 mV | leaves extracted | ff_hot | met |
| dunrail | step_settle | settle_ns (loadstep) | at most 1000 ns | 255.4 ns | leaves extracted | ss_cold | met |
| dunrail | step_undershoot_stretch | undershoot_mv (loadstep) | at most 120 mV, stretch | 77.38 mV | leaves extracted | ff_hot | met (stretch) |
| dunrail | psrr_100k | psrr_100k_db (psrr) | at least 22 dB | 26.94 dB | leaves extracted | ss_cold | met |
| dunrail | psrr_1m_stretch | psrr_1m_db (psrr) | at least 15 dB, stretch | 13.87 dB | leaves extracted | ss_cold | missed (stretch) |
| dunrail | iq_lp | iq_lp_ua (quiescent) | at most 80 uA | 75.85 uA | leaves extracted | tt | met |
| dunrail | iq_fast | iq_fast_ua (quiescent) | at most 400 uA | 379.2 uA | leaves extracted | tt | met |
| dunrail | mode_switch | dv_mv (modeswitch) | at most 60 mV | 22.70 mV | leaves extracted | ff_hot | met |
| dunrail | model_undershoot | undershoot_error_pct (model) | at most 20 % | 9.29 % | model against leaves extracted | ss_cold | met |
| dunrail | pm_local_lp (project) | pm_x_deg (stability) | at least 45 deg | 57.05 deg | leaves extracted | ss_cold fast=0 iload=1m | met |
| dunrail | pm_local_fast (project) | pm_x_deg (stability) | at least 45 deg | 53.53 deg | leaves extracted | ss_cold fast=1 iload=10m | met |
| dunrail | vout_lp_3sigma (project) | lp_dev_pct (regulation) | at most 3 % | 2.58 % | leaves extracted | ff_hot vdd=1.98, 3sigma of 30 samples | met |
| dunrail | vout_fast_3sigma (project) | fast_dev_pct (regulation) | at most 3 % | 2.29 % | leaves extracted | ff_hot vdd=1.98, 3sigma of 30 samples | met |
| dunrail | startup_peak_lp (project) | start_mv (startup_peak) | at most 60 mV | 27.06 mV | leaves extracted | tt fast=0 full=0 ramp=1m | met |
| dunrail | startup_peak_fast (project) | start_mv (startup_peak) | at most 60 mV | 28.45 mV | leaves extracted | ss_cold fast=1 full=0 ramp=1m | met |
| dunrail | dip_return_lp (project) | return_mv (startup_peak) | at most 60 mV | 177.6 mV | leaves extracted | ff_hot fast=0 full=0 ramp=1m | missed |
| dunrail | dip_return_fast (project) | return_mv (startup_peak) | at most 60 mV | 92.05 mV | leaves extracted | ff_hot fast=1 full=0 ramp=1m | missed |
| dunrail | line_step_lp (project) | line_dev_pct (linestep) | at most 3 % | 10.10 % | leaves extracted | ff_hot fast=0 | missed |
| dunrail | line_step_fast (project) | line_dev_pct (linestep) | at most 3 % | 5.23 % | leaves extracted | ss_cold fast=1 | missed |
| dunrail | pm_fast_noload (project) | pm_deg (stability) | at least 45 deg | 47.02 deg | leaves extracted | tt fast=1 iload=0 | met |
| dunrail | psrr_least (project) | psrr_least_db (psrr) | at least 0 dB | 11.37 dB | leaves extracted | ss_cold | met |
| dunrail | mode_fall_1m (project) | dv_mv (modeswitch) | at most 60 mV | 20.33 mV | leaves extracted | ff_hot iload=1m rising=0 | met |
| dunrail | mode_fall_100u (project) | dv_mv (modeswitch) | at most 60 mV | 20.36 mV | leaves extracted | ff_hot iload=100u rising=0 | met |
| dunrail | mode_rise_noload (project) | dv_mv (modeswitch) | at most 60 mV | 26.58 mV | leaves extracted | ff_hot iload=0 rising=1 | met |
| dunrail | mode_rise_noload_band (project) | outside_ns (modeswitch) | at most 1000 ns | 509.1 ns | leaves extracted | ff_hot iload=0 rising=1 | met |
| dunrail | step_after_mode_undershoot (project) | undershoot_mv (loadstep) | at most 200 mV | 77.38 mV | leaves extracted | ff_hot ready=400u tmode=50u | met |
| dunrail | step_after_mode_settle (project) | settle_ns (loadstep) | at most 1000 ns | 255.4 ns | leaves extracted | ss_cold ready=400u tmode=50u | met |
| dunrail | step_after_enable_undershoot (project) | undershoot_mv (loadstep) | at most 200 mV | 77.38 mV | leaves extracted | ff_hot ready=40u ten=50u tmode=1u | met |
| dunrail | step_after_enable_settle (project) | settle_ns (loadstep) | at most 1000 ns | 255.4 ns | leaves extracted | ss_cold ready=40u ten=50u tmode=1u | met |
| dunrail | model_lp_undershoot (project) | lp_undershoot_error_pct (model) | at most 20 % | 6.9 % | model against leaves extracted | ff_hot | met |
| dunrail | model_mode_switch (project) | mode_switch_error_pct (model) | at most 20 % | 4.11 % | model against leaves extracted | tt | met |
| dunrail | model_dropout (project) | dropout_error_mv (model) | at most 12 mV | 0.12 mV | model against leaves extracted | ss_cold | met |
| dunrail_core | bias_startup | start_us (core_startup) | at most 20 us | 10.92 us | extracted | ss_cold | met |
| dunrail_core | bias_startup_temp (project) | start_us (core_startup) | at most 20 us | 10.92 us | extracted | ss_cold temp=-40 | met |
| dunrail_pass | pass_dropout | vout_v (pass_dropout) | at least 1.164 V | 1.4 V | extracted | ss_cold | met |
| dunrail_divider | divider_tap | tap_error_pct (divider_tap) | at most 0.5 % | 0.126 % | extracted | tt sample 18 | met |
| dunrail_divider | divider_tap_extremes (project) | tap_error_pct (divider_tap) | at most 0.5 % | 0.126 % | extracted | ss_cold sample 18 | met |
| dunrail_cout | cout_capacitance | cout_pf (cout_capacitance) | at least 95 pF, at most 105 pF | 104.6 pF | extracted | tt | met |
| dunrail_macro | macro_step_undershoot | undershoot_mv (loadstep) | at most 200 mV | 78.40 mV | whole macro extracted | ff_hot | met |
| dunrail_macro | macro_step_settle | settle_ns (loadstep) | at most 1000 ns | 253.1 ns | whole macro extracted | ss_cold | met |
| dunrail_macro | macro_psrr_100k (project) | psrr_100k_db (psrr) | at least 22 dB | 22.65 dB | whole macro extracted | ss_cold temp=-40 vdd=1.98 | met |

"model against" rows compare the real-number model with the transistors at the same corner.

<!-- end of results -->

## Start-up, supply steps and accuracy with mismatch

These rows are our own. Their figures come from the whole sign-off run of `CI=true bash .ci/run` in a clean
clone of commit d33f975, 2026-12-26, with the leaves extracted (its spec/values.csv and spec/table.md), over
the corners tt, ss_cold and ff_hot.

### Start-up peak and supply-dip return

The startup_peak bench starts five regulators in one run, each with a resistive load at the least or the top
load of the mode: VIN ramps of 100 ns, 10 us and 1 ms with EN tied to VIN, EN rising with VIN up, and a
10 us ramp followed by a dip to 1.1 V and a return to VIN in 10 us. The figure is VOUT's largest rise above
1.2 V.

| Row | Mode and loads | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| startup_peak_lp | low-power, 10 uA and 1 mA | at most 60 mV | 27.1 mV | tt, 10 uA | met |
| startup_peak_fast | fast, 0.1 and 10 mA | at most 60 mV | 28.5 mV | ss_cold, 0.1 mA | met |
| dip_return_lp | low-power, 10 uA and 1 mA | at most 60 mV | 177.6 mV | ff_hot, 10 uA | missed |
| dip_return_fast | fast, 0.1 and 10 mA | at most 60 mV | 92.1 mV | ff_hot, 0.1 mA | missed |

Every start stays within 29 mV of 1.2 V. The least load of each mode gives the peak, and at the top load
VOUT stays below 1.2 V everywhere except in fast mode at tt (5.1 mV). The return from a dip is missed at
every corner and load in low-power mode, from 63.0 mV (ss_cold, 1 mA) to 177.6 mV, and in fast mode at the
least load, from 53.5 mV (ss_cold, met) to 92.1 mV. The fast-mode peak after the 10 us ramp at ss_cold is
not repeatable from one build to the next: a clean-clone run of commit b7fbf9a, with the same circuit,
gave 22.5 mV there (see the README). The bias keeps running through the dip,
X sits at its floor next to A with M9 in triode, and only the pair's tail current lifts it, so VOUT follows
VIN past 1.2 V before X has moved. The three attempts are recorded in the failure note on VOUT overshooting
to VIN at every start.

### Supply steps

The linestep bench steps VIN from 1.98 to 1.5 V in 1 us and back, at 1 mA in low-power mode and 10 mA in
fast mode. The figure is the worst excursion of VOUT from 1.2 V.

| Row | Mode and load | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| line_step_lp | low-power, 1 mA | at most 3 % | 8.96 % | 6.22 % | 10.10 % | missed |
| line_step_fast | fast, 10 mA | at most 3 % | 2.77 % | 5.23 % | 3.28 % | missed at ss_cold and ff_hot |

ICG follows VIN and reaches M10, the sink at A, before it reaches M11, the source into X, so X moves
against MP for the length of the lag. The attempts are recorded in the failure note on the supply step in
low-power mode. The line-step curve under Curves shows the same event at tt in a different sequence.

### Accuracy with mismatch

The same 30 fixed seeds as the mismatch rows, at ss_cold and ff_hot and each input limit, are also held as
their mean plus three standard deviations. The figure is the deviation of VOUT from 1.2 V over the load
range of the mode.

| Corner | VIN | Low-power, mean + 3 sigma | Fast, mean + 3 sigma |
|---|---|---|---|
| ss_cold | 1.5 V | 2.37 % | 2.13 % |
| ss_cold | 1.98 V | 1.83 % | 1.58 % |
| ff_hot | 1.5 V | 2.06 % | 1.72 % |
| ff_hot | 1.98 V | 2.58 % | 2.29 % |

Both rows are met, with 2.58 % in low-power mode and 2.29 % in fast mode at ff_hot and 1.98 V, over the
2.5 % target in low-power mode. The worst single seeds are 2.22 % (low-power) and 1.96 % (fast), both at
ff_hot and 1.98 V. In these runs the pass cell's merged extraction draws one mismatch sample for all
of MP's fingers and one for MB2's, with the area of one finger, which overstates their share.

### Start-up at skewed corners

Starts at the skewed process corners (sf, fs) and at the crossings of the ranges are run once, outside the
sign-off, by `make crossings`. Their figures, failures included, are in the Crossings note.

## Curves

Every curve but the model's comes from the runs that `make plots PLOTS_JOBS=2` made on commit e21a2a3,
single runs at tt (1.8 V, 27 C), leaves extracted. The plot decks in `benches/plots/` run through `signoff
sim benches/plots.toml`, which lists the cells as the sign-off does, and each runs once with fast=0
(low-power mode) and once with fast=1 (fast mode). The loop-gain and system curves come from the sign-off's
own decks. The model draws the undershoot against the load edge at all three corners. Curves of the
transistors at the other corners, and finer sweeps of load and temperature, were not run.

### Load step

![Load steps in both modes](plots/load_step.png)

From the load_step plot deck at tt, leaves extracted. The 1 to 9 mA step in fast mode undershoots by 69.6 mV
and overshoots by 83.5 mV when the load falls back. In low-power mode a 0.1 to 1 mA step with the same edges
undershoots by 102.3 mV and overshoots by 88.6 mV. No row covers the low-power step.

### Undershoot against the load edge

![Fast-mode undershoot against the edge time](plots/undershoot_edge.png)

Drawn by the model, because the sweep is seven edge times at three corners. The model takes the
parameters that the model bench measured at each corner from block simulations with the leaves extracted
(`signoff sim benches/plots.toml model --corner tt,ss_cold,ff_hot -j 2`), and `make plots` then runs it on
the 1 to 9 mA step with edges from 10 ns to 1 us. The circles are the same bench's transistor steps with
100 ns edges (69.6 mV at tt, 74.3 mV at ss_cold and 77.4 mV at ff_hot). With 10 ns edges the model
undershoots by 167 mV at tt, 159 mV at ss_cold and 190 mV at ff_hot. The specification gives the step with
100 ns edges only.

### Line step

![VIN step in both modes](plots/line_step.png)

VIN steps from 1.5 to 1.98 V in 1 us and back 20 us later (line_step plot deck at tt, leaves extracted).
Measured from the level before each edge, in fast mode at 10 mA VOUT moves by 11.6 mV after the rising edge
and by 8.2 mV after the falling edge. In low-power mode at 1 mA it rises by 42.3 mV after the rising edge
and falls by 105.1 mV, to 1.093 V, after the falling edge. The line-step rows, which run their own bench at
every corner, are given under Supply steps.

### Loop gain

![Loop gain in low-power mode](plots/loop_gain_lp.png)

![Loop gain in fast mode](plots/loop_gain_fast.png)

Loop gain at FB from the double-injection probe of the stability bench, at the loads of the phase-margin
rows (`signoff sim signoff/dunrail.toml stability --corner tt -j 2`, leaves extracted). The margin at FB is
49.7, 68.9 and 81.8 deg at 10 uA, 0.1 mA and 1 mA in low-power mode, and 56.2, 73.6 and 79.9 deg at 0.1, 1
and 10 mA in fast mode. The unity-gain frequency is 0.70 to 0.99 MHz in low-power mode and 3.3 to 3.9 MHz in
fast mode. The probe at X, which the rows also take, is not drawn. It gives the lower margin at 1 mA in
low-power mode (68.5 deg), at 10 mA in fast mode (58.4 deg) and at 0.1 mA in fast mode (54.6 deg). The same
run also probes fast mode with no load, which is not drawn: 48.5 deg at FB and 47.0 deg at X.

### Supply rejection

![Supply rejection in both modes](plots/supply_rejection.png)

From the supply_rejection plot deck at tt (1.8 V, 27 C), leaves extracted. In fast mode at 10 mA the curve
gives 34.6 dB at 100 kHz and 18.2 dB at 1 MHz, with a least value of 12.1 dB between 100 kHz and 10 MHz. The
macro's own extraction, which also holds the output capacitor's load on the core's inner nets, gives less
at 100 kHz and in the least value under the same conditions: 32.9 dB and 11.8 dB, with 18.8 dB at 1 MHz
(`signoff sim signoff/dunrail_macro.toml psrr --corner tt --at vdd=1.8 --at temp=27`, whole macro
extracted, commit e21a2a3). In low-power mode at 1 mA the curve gives 18.6 dB at 100 kHz and 21.5 dB at
1 MHz, with a least value of 11.0 dB. The macro was not run in low-power mode. The rejection rows hold fast
mode only, and their lowest figure at 100 kHz is the macro's own, under Characteristics.

### Load and line regulation

![Load regulation in both modes](plots/load_regulation.png)

The load ramps from none to the full load of the mode over 200 us (load_sweep plot deck at tt, leaves
extracted). VOUT falls by 8.2 mV from no load to 10 mA in fast mode and by 9.5 mV from no load to 1 mA in
low-power mode.

![Line regulation in both modes](plots/line_regulation.png)

VIN ramps from 1.5 to 1.98 V over 200 us at the full load of each mode (line_sweep plot deck at tt, leaves
extracted). VOUT rises by 3.3 mV in fast mode and by 4.3 mV in low-power mode.

### Mode change

![MODE rising and falling at 1 mA](plots/mode_change.png)

MODE rises or falls at 1 mA (mode_change plot deck at tt, leaves extracted). From its level before the edge,
VOUT moves by at most 7.8 mV down and 17.5 mV up when MODE rises, and 12.6 mV down and 4.7 mV up when it
falls. The supply current less the load goes from 75.9 to 379.3 uA and back. It is averaged over two time
steps, because the transient integration rings by about 3 uA from one step to the next.

### Start-up

![Start-up from a VIN ramp and from EN](plots/startup.png)

Two regulators loaded by 120 kOhm (startup plot deck at tt, leaves extracted). VOUT first reaches 1.164 V
(3 % below 1.2 V) 17.9 us after VIN starts its 10 us ramp in low-power mode and 13.6 us in fast mode, and
9.7 us and 5.5 us after EN rises. It rises from below and peaks at 1.222 V in both modes after the VIN ramp,
and at 1.223 V in low-power mode and 1.212 V in fast mode after EN, before it settles at 1.205 V in low-power
mode and 1.204 V in fast mode.

### Quiescent current

![Quiescent current against temperature](plots/quiescent.png)

The quiescent_temperature plot deck, which reads the supply current with no load in each mode as the
sign-off's quiescent bench does, at -40, -10, 27, 55 and 85 C (`signoff sim benches/plots.toml
quiescent_temperature --corner tt --at temp=-40,-10,27,55,85 -j 2`, leaves extracted). With no load, divider
included, the regulator draws 66.7 uA at -40 C and 83.4 uA at 85 C in low-power mode, and 317.9 uA and
430.0 uA in fast mode. The specification's quiescent rows hold only at 27 C, where the run gives 75.9 and
379.2 uA.

### System sequence

![VOUT through the system sequence](plots/system.png)

Enable, low-power mode at 10 uA and 1 mA, fast mode at 1 mA, 10 mA and 0.1 mA, and back to low-power mode
(`signoff sim signoff/dunrail.toml system --corner tt -j 2`, leaves extracted). The load edges of 100 ns run
off the scale. The settled levels and both mode edges show. VOUT settles within 0.39 % of 1.2 V at every
load, and reaches regulation 10.1 us after EN.

### Layout

![Layout of the core](plots/layout.png)

The drawn core (bias, first stage and Cc), 367 by 415 um in the GDS that `make layout` wrote on commit
e21a2a3, drawn by `make layout-plot`. The PMOS rows lie under metal2 plates on VIN.

![Layout of the macro](plots/layout_macro.png)

The whole macro, 416.7 by 415.075 um in the GDS that `make layout` wrote on commit e21a2a3: the pass cell
(top) and the divider in the column on the left, the output capacitor over the core's rows, VIN, VOUT and
VSS pins on the left edge and REF, EN and MODE on the bottom edge. Drawn by `make layout-plot`.

## Behaviour outside the rows

- A VIN step from 1.98 to 1.5 V in 1 us pulls VOUT down by 105 mV in low-power mode at 1 mA (line_step
  plot deck at tt, leaves extracted, commit e21a2a3). The line-step rows are missed, see Supply steps.
- Hot, the quiescent current is above what the specification allows at 27 C: 83.4 uA in low-power mode
  and 430.0 uA in fast mode at 85 C, against 80 and 400 uA (quiescent_temperature at tt, leaves extracted,
  commit e21a2a3). In fast mode it passes 400 uA between 27 and 55 C (404.2 uA at 55 C).
- Load edges of 100 ns between 10 uA and 1 mA in low-power mode, and from 10 mA to 0.1 mA in fast mode,
  are not specified. Only the 1 to 9 mA step of fast mode is.
- The crossings of the ranges (ss hot, ff cold, ff hot at 1.5 V, passives against transistors) are
  recorded, failures too, in the Crossings note.
