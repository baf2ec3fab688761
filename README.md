# Dunrail

Dunrail is a capless low-dropout regulator in SKY130 for the synthesizer and divider of a 2.4 GHz radio.
It gives 1.2 V from a 1.5 to 1.98 V input over -40 to 85 C, with 100 pF of cap_mim_m3_1 at its output.
MODE selects a low-power range (loads up to 1 mA) or a fast range (up to 10 mA). The loop is compensated
indirectly: Cc runs from VOUT to the source A of the common-gate device M9, whose drain is the pass gate X,
so Cc never loads X.

```
 EN, MODE --> dunrail_bias --ITAIL, ICG, VCN--> dunrail_ota --X--> dunrail_pass (MP) --+--> VOUT
                  |                              M1, M2 lvt pair                       |
                  |                              M3 to M8 mirrors        Cc <----------+  (VOUT to A)
                  |                              M9 CG, M10, M11                       |
                  |                                 ^ REF   ^ FB                       +-- dunrail_divider (FB = 3/4 VOUT)
                  +-- IBLEED, ENB ---------------------------------> dunrail_pass      +-- dunrail_cout (100 pF)
```

## Cells

| Cell | Kind | Ports |
|---|---|---|
| dunrail_bias | xschem, drawn by hand | VIN VSS EN MODE ITAIL ICG IREP IBLEED ENB FAST FASTB KICK |
| dunrail_ota | xschem, drawn by hand | VIN VSS REF FB X A VOUT ITAIL ICG VCN KICK |
| dunrail_pass | xschem, drawn in Magic | VIN VSS X VOUT IBLEED ENB |
| dunrail_divider | xschem, drawn in Magic | VOUT FB VSS |
| dunrail_cout | xschem, drawn in Magic | VOUT VSS |
| dunrail_core | SPICE, drawn in Magic | VIN VSS REF FB X VOUT EN MODE IBLEED ENB FAST FASTB |
| dunrail | SPICE | VIN VSS VOUT REF EN MODE |
| dunrail_routed | SPICE, for benches | VIN VSS VOUT REF EN MODE |

The first stage and bias differ from the plan in these ways, each with a note in `doc/failures/`:
- Nothing in the first stage switches. Its mirrors are fixed and MODE scales only the bias currents, so it
  takes no FAST or FASTB. Switched fingers gave 599 mV of disturbance at the mode change.
- VCN is fed a constant 2.5 uA from the bias (IREP) into a replica of M9 on a res_high_po bottom, so A sits
  near 0.3 V in low-power mode and about 60 mV lower in fast mode.
- M10 takes ICG through one resistor unit (RD10), so a change of ICG reaches A as late as it reaches X
  through M12, the p11 line and M11. Supply ripple on ICG then no longer integrates on Cc.
- At every start a sense on the p11 line, armed by the bias's KICK, pulls p11 down and holds X at VIN
  (MXH) until M11 sources 90 % of its current, because p11 slews for microseconds while M10 follows ICG
  within one. Nothing is placed in M10's gate path, which at ss and -40 C left M10's gate floating.
- The divider has a 2 pF MIM capacitor across its top unit, so FB keeps its tap through the loop's
  crossover and the pole at FB no longer costs margin at light load.
- In low-power mode MFH holds FASTB at VIN at all times, so a fast VIN ramp, which couples FASTB to
  mid-rail, cannot join the fast mirrors' gate line vf to vb. The gate line's switch MG3 has its body on vf.
- The accuracy comes from the stage's gain and matching, with a plain three-quarter divider: the M11 family
  runs in strong inversion at L 12, and the common-gate current is 30 uA in low-power mode and 130 uA in
  fast mode.
- MODE changes the bias over slow, shaped edges, so fast mode is ready 400 us after MODE rises. While EN is
  low, and while the reference starts, the bias takes the level of MODE at once, so an enable with MODE
  high is ready for fast-mode loads 40 us after EN rises.
- MOS capacitors hold the bias reference line ng to VSS and the output mirrors' gate line vb to VIN, so
  supply ripple does not modulate the bias currents.
- A is a port of `dunrail_ota` but not of `dunrail_core`, where it stays the inner net `a`. A bench that
  needs it probes it by its hierarchical name, as it does any inner net.

EN and MODE are decoded by transistors inside the bias, which is drawn with the core. There is no clocked
logic, so no digital flow is run.

`dunrail_loop` in `spice/dunrail.spice` is the top with both sides of X and FB brought out, and `dunrail`
closes them. Both hold the four leaves alone, which is what LVS compares with the drawn macro. The benches
run two wrappers instead: `dunrail_open` adds the capacitance of the routes between the leaves to
`dunrail_loop`, and `dunrail_routed` closes its loops. The stability bench breaks them.

## Results

Every block is drawn in Magic and passes Magic's and KLayout's DRC and netgen's LVS through the sign-off:
the core (bias, first stage and Cc) by `layout/dunrail_core.tcl`, the pass cell, the divider and the output
capacitor by their own scripts, and the whole macro by `layout/dunrail.tcl`. There are six configurations:
- `signoff/dunrail.toml` holds the regulator to the specification. Every bench runs the four leaves from
  their capacitance-only extractions (leaves extracted), with the macro's route capacitances between them in
  the bench wrappers. The pass cell's extraction is Magic's with MP's parallel fingers merged (see the note
  on the cost of MP's fingers).
- `signoff/dunrail_core.toml`, `signoff/dunrail_pass.toml`, `signoff/dunrail_divider.toml` and
  `signoff/dunrail_cout.toml` hold each drawn block alone to its own locked row, on Magic's extraction.
- `signoff/dunrail_macro.toml` holds the macro as one cell: DRC, LVS of the flattened macro against the top
  and every leaf, its LEF, and the load step and the supply rejection on its own extraction (whole macro
  extracted).

The corners are tt (1.8 V, 27 C), ss_cold (1.5 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and
C), and each row adds the input limits and temperature ends that it asks for. The mismatch rows take 30 fixed
seeds at each corner and input limit.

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

`.ci/run` in that clean clone took 24.7 minutes of wall time on 8 cores, with the six configurations side by
side and a bounded number of jobs each (6 for `dunrail`, 2 for `dunrail_core` and `dunrail_macro`, 1 for
each leaf), because at one job per core the runs side by side ran out of 24 GB. Their CPU times were
7,592 s for `dunrail`, 1,432 s for `dunrail_core`, 389 s for `dunrail_macro` and 36 to 61 s for each of the
three leaves. `dunrail` ended in SIGNOFF OPEN and the other five in SIGNOFF PASS:
- In `dunrail` every row of the specification passed with the leaves extracted, both planted circuit faults
  were caught (the divider's units, by iq_lp, and the bleed diode, by iq_fast, each planted in the
  schematic and the layout alike), and four of our own rows are missed and listed: the return from a supply
  dip in both modes and the supply step in both modes. The stretch row psrr_1m_stretch, at 13.9 dB, gates
  nothing and is listed.
- `dunrail_core`, `dunrail_pass`, `dunrail_divider` and `dunrail_cout` passed DRC, LVS, extraction, their
  rows and their planted layout faults (the core's n-well ring on VSS, MP's n-tap column on VOUT and FB
  taken from the wrong unit, each caught by LVS).
- `dunrail_macro` passed DRC, LVS of the whole macro, the LEF check, both load-step rows and the rejection
  row on its own extraction. Its 22.65 dB at ss_cold, 1.98 V and -40 C is the lowest rejection at 100 kHz
  of any view, against 26.94 dB with the leaves extracted at ss_cold.

Against the run of commit a353422, every row that moved by more than 5 % of its value improved, except three.
The model's error on the mode change rose from 3.3 % (ss_cold) to 4.1 % (tt) and on the low-power step from
6.6 to 6.9 %, against 20 %. startup_peak_fast rose from 15.3 to 28.5 mV at ss_cold after the 10 us VIN
ramp, against 60 mV. This peak is not repeatable from one build to the next. A second clean-clone CI run,
of commit b7fbf9a, whose sources differ from d33f975 in one document only, gave 22.5 mV at the same place
and every other row's figure as above. For this bench its extracted netlists differ from those of an
earlier build of commit ce6824d only in the order of their elements and in the last digit of one capacitor,
and two reruns of its own netlist gave the same 22.5 mV, so the peak after this ramp turns on numerical
detail such as element order.

Rows marked (project) are our own. The probes at X alone (pm_local_*) hold the loop through Cc, M9 and MP
at full load. The mode-edge rows hold both directions of the mode change to the mode_switch limit, and the
ready-time rows step the load at the fast-mode ready time, 400 us after MODE rises and 40 us after EN rises
with MODE high. The start-up rows hold VOUT's peak after VIN ramps of 100 ns to 1 ms and after EN, the dip
rows its peak after VIN returns from 1.1 V, and the line-step rows a 1 us step of VIN across the input range.
Rows not met, targets missed and parts not built yet are listed in `signoff/pending`; the runs at the
crossings of the ranges are recorded in `doc/crossings.md`.

### From the core alone to the whole macro

The last whole run with only the core drawn (clean clone of commit 7603337, core extracted, the other
leaves schematic with estimated wire loads) and the first with every leaf drawn (clean clone of commit
a353422) differ in the leaves' layouts, the route capacitances and the divider's units, now drawn and
netlisted as two series segments each. The figures that
moved most, each at its row's worst place:

| Row | Core extracted (7603337) | Leaves extracted (a353422) | Whole macro extracted (a353422) |
|---|---|---|---|
| step_undershoot / macro_step_undershoot | 72.4 mV, ff_hot | 75.1 mV, ff_hot | 76.2 mV, ff_hot |
| step_settle / macro_step_settle | 247.1 ns, ss_cold | 254.0 ns, ss_cold | 251.3 ns, ss_cold |
| pm_fast | 49.6 deg, ss_cold 10 mA | 52.2 deg, ff_hot 0.1 mA | not run |
| pm_local_fast | 49.6 deg, ss_cold 10 mA | 53.1 deg, ss_cold 10 mA | not run |
| pm_local_lp | 52.8 deg, ss_cold 1 mA | 56.5 deg, ss_cold 1 mA | not run |
| pm_lp | 50.9 deg, ff_hot 10 uA | 50.2 deg, ff_hot 10 uA | not run |
| pm_fast_noload | 48.4 deg, tt | 47.7 deg, tt | not run |
| vout_lp_3sigma | 2.59 %, ff_hot | 2.65 %, ff_hot | not run |
| startup_peak_fast | 22.7 mV, tt | 15.3 mV, ss_cold | not run |
| model_undershoot | 5.56 %, ss_cold | 9.13 %, ss_cold | not run |
| model_lp_undershoot | 1.77 %, tt | 6.56 %, ff_hot | not run |
| model_mode_switch | 5.39 %, tt | 3.29 %, ss_cold | not run |

The drawn leaves bring their own wiring, where the estimates stood before: the pass cell's extraction holds
136 fF from X to VIN and 71 fF from X to VOUT, the macro's routes added 67 fF on X and 124 fF on VOUT in
that run against the estimated 120 and 400 fF, and Magic gives the output capacitor 104.6 pF against the
schematic's 100.0 pF
(see the divider and output capacitor below). We have not run the leaves one at a time, so the share of
each in these moves is not known. Every other row moved by less than 5 % of its value. The macro's own
extraction also loads the core's inner nets, which the benches of `dunrail` do not see (see Macro).

## Pass cell

`layout/dunrail_pass.tcl` draws dunrail_pass in 44.4 by 93.1 um, for the column to the left of the core.
MP has five rows of 74 fingers of 5 um, and each row is two devices of 37 fingers either side of an n-tap
column, because no diffusion may lie more than 15 um from a tap. An n-tap ring on VIN surrounds MP's
n-well. Metal1 bars join the gates below, between and above the rows and meet a gate bus on either side, so
every row is fed from both ends and X runs round a loop. The sources and drains rise to metal2 stripes over
the rows and to a comb of metal3 fingers, VIN into a plate above MP and VOUT into a plate below it. The enable
delay (MINP1, MINP2, MPU, CEN and MINN) sits above the VIN plate and the bleed mirror (MB1 and MB2) under the
VOUT plate, every device in its own guard ring, and a p-tap ring on VSS surrounds the cell.

The straps from VIN and VOUT to the fingers are sized for 15 mA, the fast range's 10 mA and half again. On
every path the metal carries at most 1 mA per um of width and each via cut at most 0.1 mA. The script checks
every width and cut count on these paths and stops on any that falls short.

| Port | Layer | Place in the cell (um, origin at its lower left corner) |
|---|---|---|
| VIN | metal5, over metal4 and metal3 | plate across the cell, y 47.9 to 63.9 |
| VOUT | metal5, over metal4 and metal3 | plate across the cell, y 4.6 to 20.6 |
| VSS | metal5, over metal4 and metal3 | plate across the cell, y 0 to 3.0, and the p-tap ring on metal1 |
| X | metal3 | right edge, x 43.2 to 44.4, y 33.75 to 34.75 |
| IBLEED | metal3 | right edge, x 43.2 to 44.4, y 27.15 to 28.15 |
| ENB | metal3 | right edge, x 43.2 to 44.4, y 72.43 to 73.43 |

The labels of VIN, VOUT and VSS are at the left edge, and each plate reaches both side edges. Between the
VOUT and VIN plates the cell uses nothing above metal3, so metal4 can reach X and IBLEED from the right. The
implant layers reach 0.125 um beyond the box that the script prints.

`signoff run signoff/dunrail_pass.toml -j 2` on commit c45e576 ends in SIGNOFF PASS: Magic's and KLayout's
DRC, LVS, the capacitance-only extraction, and the planted fault (MP's n-tap column on the VOUT stripes),
which LVS catches. With the cell extracted, the locked row pass_dropout gives VOUT 1.3956 V at ss_cold, 10 mA
and VIN 1.5 V with X held at 0.3 V, against at least 1.164 V. The extraction holds 389 devices: MP's 370
fingers, MB2's 13 and the other five devices.

## Divider and output capacitor

The divider and the output capacitor are drawn in Magic by `layout/dunrail_divider.tcl` and
`layout/dunrail_cout.tcl`. Each has a configuration of its own, `signoff/dunrail_divider.toml` and
`signoff/dunrail_cout.toml`, which holds the cell alone to its locked row on its capacitance-only extraction.

Every unit of the divider is two series segments of W 2 L 45.5, and so are the end dummies. The twelve
segments stand in one row inside a substrate ring, in the order RD1A RD1B R2B R1A R3B R4B R4A R3A R1B R2A RD2A
RD2B, so the two halves of each unit are mirrored about the middle of the row and all four units share one
centroid. The schematic shows the same segments, because each segment carries its own contact head in the
model and a unit of two segments is 1.3 % higher than one of L 91. CFF lies under the row, and FB is taken
from the right end of its track, over CFF's top plate.

The output capacitor holds C1 to C55 in 7 rows of 8, with the last place of the top row empty. The bottom
plates are joined by one metal3 sheet and the top plates by a metal4 strap over each column, which meets a
metal5 bar along the bottom edge. Nothing is drawn below metal3, so the cell can lie over the core's rows.

| Cell | Outline (um) | Port | Layer | Place |
|---|---|---|---|---|
| dunrail_divider | x -0.125 to 44.025, y 0 to 94.86 | VSS | metal3 | strap x 0 to 3, full height, labelled at the top edge |
| | | VOUT | metal3 | strap x 3.6 to 6.6, full height, labelled at the top edge, joined to CFF's bottom plate |
| | | FB | metal4 | right edge, y 33.7 to 34.7 |
| dunrail_cout | x 0 to 264.36, y 0 to 222.4 | VSS | metal4 | strap x 0 to 4, full height, labelled at the left edge at y 111.2 |
| | | VOUT | metal5 | bar y 0 to 5, full width, labelled at the left edge |

In the whole runs `signoff run signoff/dunrail_divider.toml -j 2` and `signoff run signoff/dunrail_cout.toml
-j 2` on commit 8e94f35 both cells passed DRC, LVS and their rows (extracted):
- The tap error is at most 0.126 % over 30 seeds at tt (divider_tap) and 0.126 % over 30 seeds at ss_cold
  and ff_hot (divider_tap_extremes), against 0.5 %. signoff draws a row's mismatch samples at tt alone unless
  the row names its corners, so our own row repeats the locked one at the two extremes.
- The output capacitor measures 104.63 pF at tt, against 95 to 105 pF, where its schematic gives 99.99 pF.
  Of the 4.59 pF of wiring between VOUT and VSS, 4.34 pF is Magic's metal4 to metal3 overlap over each
  MIM's own plates, 79 fF a unit in Magic's extraction of a lone unit. The capacitor's top plate lies between
  those layers and shields them, so that part is counted twice, and the cell's real capacitance is near
  100.2 pF.
- The planted layout fault, FB taken from the tap between R2 and R3, was caught by LVS.

## Macro

`layout/dunrail.tcl` reads the four leaves' GDS and places them as instances in the top cell `dunrail`,
which spans x -92.4 to 324.3 and y 0 to 415.07, 416.7 by 415.07 um (172,960 um2). The core keeps its own coordinates. The pass cell and the divider
stand in one column to the left of the core with their right edges at x = -47, so their ports face the
core's spines across a 4 um gap. The output capacitor lies upside down over the core's rows, right of its
spines and above the Cc corner. The script stops if the capacitor's outline meets any metal3 or via2 of the
core.

| Leaf | Placed at (um, macro origin at the core's) | Outline in the macro (um) |
|---|---|---|
| dunrail_core | origin at 0, 0 | x -43.1 to 324.3, y 0.3 to 415.07 |
| dunrail_pass | origin at -91.4, 321.825 | x -91.525 to -46.875, y 321.7 to 415.07 |
| dunrail_divider | origin at -90.9, 201.35 | x -91.025 to -46.875, y 201.35 to 296.21 |
| dunrail_cout | origin at 2.5, 336.925, upside down | x 2.5 to 266.86, y 114.525 to 336.925 |

The load current runs from the VIN pin along the pass cell's VIN band, through MP, and out of its VOUT band
on one metal5 strap, 16 um wide, that runs on along the capacitor's VOUT bar. VSS runs on a metal4 strap
25 um wide under the pass cell to the capacitor's VSS strap, and a metal4 sheet over the core's VSS spine
joins both with via3 along their common height. These paths carry 10 mA at no more than 1 mA per um of
width and have no via. The core's VIN spine takes its own current from the VIN band on metal5. A metal5
riser brings VOUT down to the core's VOUT stub (Cc) and, on a metal4 hop under the divider, to the
divider's VOUT strap. The divider's VSS strap rises into the VSS strap.

X, IBLEED and ENB leave the pass cell's right edge on metal3 and cross the core's inner spines on metal4
to a via3 on their own spine. IBLEED's and ENB's spines are carried on metal3 to the height of their port.
The divider sits where its FB port meets the core's FB stub, so FB is one straight metal4 wire 34 um long,
120 um below X. FAST and FASTB of the core stay open at the top.

| Pin | Layer | Side | Place (um) |
|---|---|---|---|
| VIN | metal5 | left | x -92.4 to -89.4, y 369.73 to 385.73 |
| VOUT | metal5 | left | x -92.4 to -89.4, y 326.43 to 342.43 |
| VSS | metal4 | left | x -92.4 to -90.4, y 299.83 to 321.83 |
| REF | metal3 | bottom | x -16.6 to -16.2, from y 0 |
| EN | metal3 | bottom | x -12.6 to -12.2, from y 0 |
| MODE | metal3 | bottom | x -15.8 to -15.4, from y 0 |

`make layout` writes `build/layout/dunrail.gds` and the abstract `build/layout/dunrail.lef`, and
`doc/plots/layout_macro.png` is drawn from the GDS by `make layout-plot`.

`signoff/dunrail_macro.toml` compares the flattened macro with `dunrail` of `spice/dunrail.spice` over the
leaves' netlists, checks its LEF, and runs two benches on the macro's own extraction: the load step
(`benches/macro_loadstep.sp`, which shares its stimulus and measures with the regulator's load step through
`benches/loadstep.inc`) and the supply rejection (`benches/macro_psrr.sp`, which shares the psrr bench's
stimulus and measures through `benches/psrr.inc`). Our own row macro_psrr_100k holds the rejection at 100 kHz at every corner, both
input limits and both temperature ends, because only this extraction holds the output capacitor's load on
the core's inner nets. In the clean-clone CI run of commit d33f975 it ends in SIGNOFF PASS: Magic's and
KLayout's DRC, LVS, the LEF, the capacitance-only extraction, both locked rows and our own.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| macro_step_undershoot | at most 200 mV | 70.8 mV | 75.1 mV | 78.4 mV |
| macro_step_settle | at most 1000 ns | 171.3 ns | 253.1 ns | 143.7 ns |

| Rejection at 100 kHz, whole macro extracted, corner's process, R and C | 1.5 V, -40 C | 1.5 V, 85 C | 1.98 V, -40 C | 1.98 V, 85 C |
|---|---|---|---|---|
| tt | 31.0 dB | 38.3 dB | 27.5 dB | 32.4 dB |
| ss_cold | 25.3 dB | 30.8 dB | 22.6 dB | 26.8 dB |
| ff_hot | 33.8 dB | 37.6 dB | 35.8 dB | 44.0 dB |

The wrapper `dunrail_open` carries the capacitance of the routes between the leaves, which
`scripts/route_caps.tcl` takes from the same extraction of the macro less each leaf's own extraction
(commit ce6824d):

| Net | Macro (fF) | Leaves (fF) | Route (fF) |
|---|---|---|---|
| X | 710.7 | 650.5 | 60.2 |
| FB | 129.4 | 118.9 | 10.4 |
| VOUT | 5635.3 | 5492.9 | 142.4 |
| IBLEED | 107.8 | 96.0 | 11.8 |
| ENB | 206.6 | 156.7 | 50.0 |

The capacitor's bottom plates and the metal3 sheet that joins them are on VSS and lie over the core's rows,
so they also load the core's inner nets, which the wrappers do not reach. The gate lines of PMOS devices
(p11 of M11, vb and vf of the output mirrors, vp of the beta multiplier) are referred to VIN and must not
be held to VSS, or the supply ripple moves their currents. Every PMOS row of the core therefore carries a
metal2 plate on VIN over its devices, inside its guard ring, and the bias PMOS row begins with the devices
whose drains are on vp, vb and vf, so that those tracks end near the spines. Over the core's own
extraction, the macro's (both of commit ce6824d) then adds to VSS 111 fF on icg10, 104 fF on icg, 99 fF on
A, 84 fF on p11 (its metal2 tracks in the channels of the two M11 rows under the capacitor), 29 fF on vf
and 7 fF or less on vb and vp. The shield adds 69 fF from X to VIN in the core's own extraction, which every bench sees. Only the
macro's configuration simulates the loads from the capacitor, in its load step and its rejection row.
Before the shield, a copy of `dunrail_open` with the 23 inner loads above 10 fF of that layout added by
their hierarchical names lost at most 0.8 deg of phase margin (`signoff sim signoff/dunrail.toml stability`
at ss_cold and tt on commit 1bcebc1). The largest of those loads was on p11, whose extra load to VSS is
now 84 fF against 187 fF before the shield (commit 1c61dd6), and that copy has not been rerun.

## Model

`model/dunrail.sv` is a real-number model of the regulator for Icarus Verilog (`make model`). Its inputs
are VIN, the load current, EN and MODE, and it gives VOUT, X and the supply current. It holds three nodes,
X, A and VOUT, each written as the balance of the currents of the devices on it:
- the input pair, whose current into X and out of A is gm1 times the error at FB, bounded by the tail
  current and delayed by the lag of its mirrors and input;
- M11 and M10 with the common-gate current, and M9 as a square law about its balanced current, so that A
  has the time constant Cc / gm_cg, the local loop through Cc has its left-half-plane zero, and M9 cuts off
  when Cc lifts A (X then slews at the source currents over its capacitance);
- the stage's conductance and capacitance at X, the floor below which X cannot be pulled, MP's gate
  capacitance and its Cgd to VOUT;
- MP from a table of its drain current over Vsg and Vsd, so that gm_p follows the load, with it the pole at
  VOUT (the 100 pF and the wiring), and MP falls into triode at dropout;
- the bleed, the divider and the supply current of the core in each mode. The bias currents and the bleed
  move between their low-power and fast values along the ramp measured on the core's supply current, for
  example 99, 121 and 136 us to 10, 50 and 90 % after MODE rises at tt;
- after MODE rises from low-power mode, M11 (reached through M12 and the p11 line) and M10 (reached through
  RD10) each from its own table of current against time, so that the kick of ICG at the edge and the
  paths' different delays reach X as they do in the transistors.

The model integrates with a step of 20 ps from its start and from every load edge. The fastest pole is A's, 2.6 ns in fast
mode at ff_hot, and the 100 ns load edge spans 5,000 steps. The fast-mode undershoot at tt moved by 0.03 %
between steps of 10 and 50 ps. Once the load has held still for 1 us the model takes 5 ns steps of
linearly implicit Euler, which follow the outer loop and damp the local one, so the mode change, about
175 us at tt and 340 us at ss_cold, costs seconds instead of minutes.

The parameters come from block simulations at the corner being signed off, with the leaves extracted, made
by the command bench `model` (`benches/model.tcl`). It simulates MP alone (its table, gm and gds at 1 and
9 mA, Cgd), the divider, and the regulator cut open at X, VOUT and FB, each held by a source, in both modes:
the operating point and AC of the first stage at the 1 mA gate voltage, the tail current from the input
driven hard either way, the current into X with M9 cut off by a fast VOUT edge, the floor of X, the core's
supply current and the bleed, and the bias ramp. The paths of ICG come from two runs of the cut-open
regulator with MODE rising: with X held at the 1 mA gate voltage the source at X takes M11 and M6 less M9,
and with X held at 0 V it takes M11 and M6 alone, because A falls with X and M9, M10 and M8 carry nothing.
The bench writes the parameters to `model.params` in its run folder, where the model reads them at time 0
and stops on any that is missing. No parameter is taken from the transistor runs that the model is
compared with.

| Corner | Fast step, 1 to 9 mA (model, transistors) | Error | Low-power step, 0.1 to 0.9 mA | Error | VOUT at 1.5 V and 10 mA | Error |
|---|---|---|---|---|---|---|
| tt | 67.62, 69.62 mV | 2.88 % | 92.11, 97.29 mV | 5.33 % | not compared | |
| ss_cold | 67.43, 74.34 mV | 9.29 % | 72.40, 77.12 mV | 6.12 % | 1.1911, 1.1909 V | 0.12 mV |
| ff_hot | 74.99, 77.38 mV | 3.09 % | 110.41, 118.59 mV | 6.90 % | not compared | |

| Corner | Mode change at 1 mA, low-power to fast (model, transistors) | Error |
|---|---|---|
| tt | 18.11, 17.39 mV | 4.11 % |
| ss_cold | 9.89, 10.22 mV | 3.22 % |
| ff_hot | 23.38, 22.70 mV | 2.99 % |

These figures are from the model bench of the clean-clone CI run of commit d33f975 (its command.log at each
corner), with every leaf extracted. Each row holds the model against the transistors of the same run. The dropout is compared at ss_cold alone,
where 1.5 V is the corner's own supply. The mode change is the worst excursion of VOUT from its level at
the edge, as the modeswitch bench measures it, and the transistor run is that bench's circuit stopped once
the bias ramp has ended. The model's supply current at no load in that run at tt is 76.1 uA in low-power
mode and 379.6 uA in fast mode. A falling MODE edge still moves M10 and M11 together in the model, and no
row compares it.

## Set-up

```
make sim     # the system bench at tt: enable, both modes and the load range, figures printed
make test    # Tcl tests and the whole sign-off, as CI runs it
make layout  # the GDS of every drawn block from layout/*.tcl, under build/layout/
make crossings   # once, outside CI: the shortest bench of each block at the crossings of the ranges
make plots   # outside CI: the datasheet's curves, from single runs at tt with the leaves extracted
```

The project needs ngspice, xschem, Magic, netgen, KLayout, tclsh with tcllib, GNU make, the sky130A PDK
under `PDK_ROOT` and the sign-off command `signoff`, which runs the DRC, LVS and extraction of every drawn
block and of the macro, checks the macro's LEF, and runs the benches. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
item that failed is listed in `signoff/pending`.

The results tables of this README and of the datasheet are written from whole sign-off runs by
`tclsh scripts/results.tcl FILE "RUN" CONFIG SPEC_DIR ...`, with one configuration and its
`build/signoff/NAME/spec` folder a pair, and `-schematic` before a pair that ran with `--schematic`.

`make plots` runs the plot decks of `benches/plots.toml` and a few sign-off benches at tt, and the model
bench at every corner for the model's own sweep (about ten and a half minutes on two cores, the model bench
included), then draws the curves in `doc/plots/` with gnuplot (Debian package gnuplot-nox). It
stops with an error when gnuplot or the data of a run is missing. CI never draws the curves, so gnuplot is
not needed there. The pictures are committed, and the runs stay under `build/signoff/plots_*`.

## Layout of the project

| Path | Contents |
|---|---|
| `layout/` | the Magic scripts that draw the core, the pass cell, the divider, the output capacitor and the macro, with their shared primitives in `draw.tcl`; `make layout` writes their GDS and the macro's LEF under `build/layout/` |
| `xschem/` | leaf cells, drawn by hand in xschem with the reason for each size beside its device; `make netlist` writes their netlists under `build/netlist/` |
| `spice/` | the hand-written levels above the leaves: `dunrail_core`, the top `dunrail` and its bench wrappers with the routes' capacitance |
| `benches/` | plain ngspice testbenches, one per bench of the sign-off; `benches/block/` holds block benches, and `benches/plots/` with `benches/plots.toml` the decks of the datasheet's curves |
| `scripts/` | the sizing script, the measurement code for what ngspice cannot measure itself (settling into a band and the double-injection loop gain), the results tables of the README and the datasheet, the datasheet's curves and the layout picture |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | tcltest suites, their inputs, and the planted faults |
| `doc/` | datasheet with its curves in `doc/plots/`, design review and notes on design failures |
