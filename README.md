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
                  +-- IBLEED, ENB, FAST, FASTB --------------------> dunrail_pass      +-- dunrail_cout (100 pF)
```

## Cells

| Cell | Kind | Ports |
|---|---|---|
| dunrail_bias | xschem | VIN VSS EN MODE ITAIL ICG IREP IBLEED ENB FAST FASTB |
| dunrail_ota | xschem | VIN VSS REF FB X A VOUT ITAIL ICG VCN |
| dunrail_pass | xschem | VIN VSS X VOUT IBLEED ENB FAST FASTB |
| dunrail_divider | xschem | VOUT FB VSS |
| dunrail_cout | xschem | VOUT VSS |
| dunrail_core | SPICE | VIN VSS REF FB X VOUT EN MODE IBLEED ENB FAST FASTB |
| dunrail | SPICE | VIN VSS VOUT REF EN MODE |

The first stage differs from the plan in three ways, each with a note in `doc/failures/`:
- Nothing in it switches. Its mirrors are fixed and MODE scales only the bias currents, so it takes no FAST
  or FASTB. Switched fingers gave 599 mV of disturbance at the mode change.
- VCN is fed a constant 2.5 uA from the bias (IREP) into a replica of M9 on a res_high_po bottom, so A sits
  near 0.3 V in low-power mode and near 0.2 V in fast mode.
- A is a port, so that its estimated wire load sits in `dunrail_core` with the others.

`dunrail_loop` in `spice/dunrail.spice` is the top with both sides of X and FB brought out; `dunrail` closes
them, and the stability bench breaks them.

## Results

Schematic figures from the whole `signoff run signoff/dunrail.toml` of 2026-12-25, worst over the corners
tt (1.8 V, 27 C), ss_cold (1.5 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C), and over
VIN 1.5 and 1.98 V and -40 and 85 C where the row asks for it. The mismatch rows take 30 fixed seeds at each
input limit at tt. No block is drawn yet, so nothing here is extracted.

| Row | Figure (bench) | Limit | Worst, schematic | Where |
|---|---|---|---|---|
| function_tt | vout_dev_pct (system) | at most 3 % | 1.22 % | tt |
| function | vout_dev_pct (system) | at most 3 % | 1.97 % | ff_hot |
| startup | start_us (system) | at most 50 us | 9.05 us | ss_cold |
| bias_startup | start_us (core_startup) | at most 20 us | 3.90 us | ff_hot |
| vout_lp | lp_dev_pct (regulation) | at most 3 % | 2.62 % | ss_cold, 85 C, 1.98 V |
| vout_fast | fast_dev_pct (regulation) | at most 3 % | 1.84 % | ss_cold, -40 C, 1.5 V |
| vout_lp_mismatch | lp_dev_pct (regulation) | at most 3 % | 2.68 % | tt, 1.5 V, seed 15 of 30 |
| vout_fast_mismatch | fast_dev_pct (regulation) | at most 3 % | 2.85 % | tt, 1.5 V, seed 15 of 30 |
| dropout | dev_pct (dropout) | at most 3 % | 1.84 % | ss_cold |
| pm_fast | pm_deg (stability) | at least 45 deg | 49.1 deg | ss_cold, 10 mA |
| pm_lp | pm_deg (stability) | at least 45 deg | 45.9 deg | ss_cold, 1 mA |
| step_undershoot | undershoot_mv (loadstep) | at most 200 mV | 57.7 mV | ss_cold |
| step_settle | settle_ns (loadstep) | at most 1000 ns | 172 ns | ss_cold |
| step_undershoot_stretch | undershoot_mv (loadstep) | at most 120 mV, stretch | 57.7 mV | ss_cold |
| psrr_100k | psrr_100k_db (psrr) | at least 22 dB | 25.9 dB | ss_cold |
| psrr_1m_stretch | psrr_1m_db (psrr) | at least 15 dB, stretch | 3.1 dB, missed | tt |
| iq_lp | iq_lp_ua (quiescent) | at most 80 uA | 63.6 uA | tt |
| iq_fast | iq_fast_ua (quiescent) | at most 400 uA | 386.4 uA | tt |
| mode_switch | dv_mv (modeswitch) | at most 60 mV | 40.2 mV | tt |
| model_undershoot | undershoot_error_pct (model) | at most 20 % | no figure: the model is not built | |

| pm_local_lp (project) | pm_x_deg (stability) | at least 45 deg | 45.9 deg | ss_cold, 1 mA |
| pm_local_fast (project) | pm_x_deg (stability) | at least 45 deg | 49.1 deg | ss_cold, 10 mA |

The last two rows are the project's own: the margin of the probe at X alone at full load, where the loop
through Cc, M9 and MP sets it. The verdict of that run is SIGNOFF OPEN: every row on transistors is met on the schematic, the model's row is
open, and the stretch row at 1 MHz is missed. The phase margin is the lower of two double-injection probes,
at FB and at X, so that the loop through Cc and M9 is judged too.

Rows not met, and parts not built yet, are listed in `signoff/pending`.

## Set-up

```
make sim     # the system bench at tt: enable, both modes and the load range, figures printed
make test    # schematic check, Tcl tests and the whole sign-off, as CI runs it
```

The project needs ngspice, xschem, tclsh with tcllib, GNU make, the sky130A PDK under `PDK_ROOT` and the
sign-off command `signoff`. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
item that failed is listed in `signoff/pending`. `make plots` redraws the datasheet's curves from the last
sign-off run and needs gnuplot.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: each `.sch` is generated by `scripts/schematic.tcl` from the device list beside it |
| `spice/` | the two hand-written levels above the leaves: `dunrail_core` and the top `dunrail` |
| `benches/` | plain ngspice testbenches, one per bench of the sign-off; `benches/block/` holds block benches |
| `scripts/` | the sizing script, the measurement code that the benches call, and the schematic writer |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | tcltest suites, their inputs, and the planted faults |
| `doc/` | datasheet, design review and notes on design failures |
