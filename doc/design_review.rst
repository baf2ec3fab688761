Design review
=============

The plan of Dunrail was reviewed twice before and during the first cut. The first review worked concrete
cases through the plan by hand and checked two threshold figures with a DC sweep of single devices. The
second review read the plan and the specification only and simulated nothing. Each case that held is listed
below with the fix we took and the row or run that covers it. The results of these two reviews are from the
whole ``signoff run signoff/dunrail.toml`` made before any block was drawn, and every figure in them is a
schematic figure. A third review read the design as built and reran its worst cases, and a fourth read the
drawn core with its extraction; their findings and results close this document.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix taken
     - Covered by, result
   * - DR-1
     - A five-transistor stage holds X above about 0.55 V, so MP cannot carry 10 mA at VIN 1.5 V, ss,
       -40 C.
     - serious
     - Current-mirror OTA whose X is cascoded on the low side by M9, so X reaches about 0.3 V. MP is
       370 fingers of 5 um at L 0.18 um: ``scripts/devices.sp`` gives 16.6 mA at X 0.3 V and Vsd 0.3 V at
       ss, -40 C.
     - ``dropout`` at ss_cold: 1.84 %, met; ``vout_fast`` at 1.5 V and -40 C: 1.84 %, met
   * - DR-2
     - A long pfet_01v8 needs 1.17 to 1.27 V of Vsg, which leaves no room for the mirrors or the beta
       multiplier at 1.5 V.
     - serious
     - Every PMOS but MP is pfet_01v8_lvt.
     - ``vout_lp`` and ``vout_fast`` at 1.5 V and -40 C, ``bias_startup`` at ss_cold: 3.90 us, met
   * - DR-3
     - The mode change disturbs VOUT by more than 60 mV: the two current sources of the common-gate
       branch step from different mirrors and their skew integrates on Cc.
     - serious
     - Differs from the plan's fix. The first stage switches nothing: its mirrors are fixed, the mode scales
       only the bias currents, M10 and M11 both follow the one ICG reference at a fixed ratio, and the bias
       currents ramp over about 10 us. Switched fingers were built first and failed (see
       ``doc/failures/ota-mode-switch.md``).
     - ``mode_switch``: 40.2 mV, met
   * - DR-4
     - The sinks at A and the sources at X's top leave saturation at the ends of the range (fast mode, and
       ff, 85 C at the least load).
     - serious
     - A is set by a replica (M9R on a res_high_po bottom fed with a constant current), about 0.3 V in
       low-power mode and 0.2 V in fast mode, with a PTAT drop as the sinks' Vdsat. M6 and M11 stay in weak
       inversion at low-power currents. MP's length of 0.18 um cuts its off-current at ff, 85 C seventy
       times, so X no longer sits 80 mV under VIN at no load. The sizing script checks Vsd against
       Vdsat + 50 mV at both ends of X's range.
     - ``vout_lp``: 2.62 %, met; ``vout_fast``: 1.84 %, met; ``make size``
   * - DR-5
     - The start-up row was defined on an inner current and could give a negative time or none.
     - serious
     - The bench reads the core's supply current through its VIN source, for a 100 ns and a 100 us ramp,
       and reports the later one.
     - ``bias_startup``: 3.90 us, met
   * - DR-6
     - A reference of about 1 uA cannot feed a matched common-gate branch.
     - serious
     - ICG is 5 uA (30 uA in fast mode), the mirrors to M10 and M11 are 1:4 in units, and M10 and M11 have
       1200 and 2880 um2 of gate.
     - ``iq_lp``: 63.6 uA, met; ``iq_fast``: 386.4 uA, met; ``vout_lp_mismatch``: 2.68 %, met
   * - DR-7
     - The 3 % budget had no margin and missed the systematic error of a sink at A against a diode at
       0.6 V.
     - serious
     - Every diode leg of the NMOS mirrors carries a copy of M9 (M9C, M9C2, M9C3), so every device of a
       mirror sits at A's level. M9C3 on the M12 leg was added after a 3 % error showed in simulation.
     - ``vout_lp``, ``vout_fast``, ``vout_lp_mismatch``: 2.68 %, met; ``vout_fast_mismatch``:
       2.85 %, met
   * - DR-8
     - A folded cascode puts X on an NMOS mirror, so MP's Vsg carries the supply ripple.
     - serious
     - Current-mirror OTA kept: X's high side is PMOS sources referred to VIN.
     - ``psrr_100k``: 25.9 dB, met
   * - DR-9
     - gm/Id was taken above the weak-inversion ceiling.
     - minor
     - The sizing script caps gm/Id at 0.9/(n UT) at each corner's temperature.
     - ``tests/size.test``, passed
   * - DR-10
     - The plan gave no CPU time per run.
     - minor
     - Each bench's CPU target is in the plan; CI prints the CPU time of each signoff run.
     - CI: 34 min of CPU (5 min on 8 cores) for the whole run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix taken
     - Covered by, result
   * - R2-1
     - The start-up bench takes its band from the run's own final value, so a core whose bias never starts
       settles at its leakage and passes.
     - serious
     - A third copy of the core, started by an initial condition on the bias's gate line, gives the current
       of a running core at the same corner. Each ramp's final current must lie within 20 % of it, or the
       run gives no value.
     - ``bias_startup``: 3.90 us, met; ``tests/measure.test`` (startup-4, a core that never starts)
   * - R2-2
     - A probe at FB leaves the loop VOUT, Cc, M9, X, MP closed, whose margin follows from its damping
       alone (about 23 and 34 degrees with the first budget).
     - serious
     - The stability bench probes at FB and at X and reports the lower margin. I_cg was doubled (20 and
       120 uA) and Cc taken to 3 pF. Simulation confirmed the case first: 34 degrees at X against over
       50 at FB (``doc/failures/ota-local-loop.md``).
     - ``pm_lp``: 45.9 degrees, met; ``pm_fast``: 49.1 degrees, met; the project's rows
       ``pm_local_lp`` and ``pm_local_fast`` hold the probe at X alone to 45 degrees at full load
   * - R2-3
     - The slow FAST edge switches NMOS and PMOS fingers at unrelated thresholds, and the skew reaches VOUT
       as current into X.
     - serious
     - As DR-3: nothing in the first stage switches, and M10 and M11 derive from one ramped reference.
       The remaining error is the delay of the p11 line against M10's, which the slow ramp keeps small.
     - ``mode_switch``: 40.2 mV, met

Review of the design as built
-----------------------------

The design as built was read again against the specification, and its worst cases rerun: 30 seeds at
the corners and temperature ends, mode and enable sequences, extra capacitance at A, and the crossings.
DR-16 comes from the supply-rejection curve of the same run. The results are from the whole
``signoff run signoff/dunrail.toml`` and ``signoff run signoff/dunrail_core.toml`` of ``CI=true bash .ci/run``
in a clean clone on 2026-12-25, on commit 9ca4810. In those runs the core is extracted from its layout (capacitance only), and
the pass device, divider and output capacitor are schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix taken
     - Covered by, result
   * - DR-11
     - The accuracy row fails once mismatch is drawn away from tt: -3.99 % at ss_cold in fast mode at
       10 mA on the worst seed. The divider carried a design offset (a 0.7449 tap), and A sat 11 mV above
       the saturation of M8 at ss_cold in fast mode.
     - serious
     - The divider is a plain three-quarter tap of four equal units. The accuracy comes from the stage's
       gain and matching: the M11 family in strong inversion at L 12, mirror loads at L 2, ICG units of
       W 30 L 8, bias reference units of 8 um2, and ten replica resistor units that keep A 50 mV above the
       saturation of M8 and M10 on every seed at ss_cold. The common-gate-to-tail ratio went up, not down,
       because a lower ratio cost more phase margin than it gave accuracy.
     - ``vout_lp_mismatch``: 2.20 %, ``vout_fast_mismatch``: 2.04 %, both at ff_hot and 1.98 V, every
       corner under the 2.5 % target (1.75 and 1.60 % at ss_cold). A schematic run of 30 seeds at ss_cold
       and 1.5 V, whose seeds draw different values because its netlist differs, gave 3.10 % on one seed,
       so the margin is thinner than the 2.5 % suggests (see the note on first-stage gain and matching).
   * - DR-12
     - Fast to low-power at 1 mA dipped 66 to 74 mV, outside the 3 % band for about 3 us. Low-power to
       fast with no load peaked at +5.9 % at ff_hot.
     - serious
     - Both mode edges are slow and shaped: FAST and FASTB ramp from starved sources into MOS
       capacitors, vf leaves vb slowly when fast mode ends, and M10 takes ICG through one resistor unit
       (RD10), so a change of ICG reaches A and X together.
     - Project rows at every corner: ``mode_fall_1m`` 19.7 mV, ``mode_fall_100u`` 21.9 mV,
       ``mode_rise_noload`` 23.2 mV, all at ff_hot; ``mode_rise_noload_band`` 272 ns outside 3 % at ff_hot,
       none elsewhere. ``mode_switch``: 18.4 mV, met
   * - DR-13
     - FAST's edge took 22 us, the load-step bench waited 95 us, and EN low reset the mode, so every
       enable with MODE high started on low-power bias. A step shortly after MODE or EN gave up to 117 mV
       and 25 us to settle.
     - serious
     - While EN is low, and while the reference starts, FAST and FASTB take the level of MODE at once, so
       an enable with MODE high starts in fast mode. A change of MODE while running keeps its slow edges.
       The datasheet gives the fast-mode ready time: 400 us after MODE rises and 40 us after EN rises
       with MODE high. The bias currents reach 90 % of their fast-mode value 136 us after MODE at tt and
       291 us at ss_cold.
     - Project rows at every corner, the 1 to 9 mA step at the ready time: after MODE 77.8 mV and 240 ns,
       after EN 77.8 mV and 240 ns (worst of the corners), met
   * - DR-14
     - quiescent read the supply current without checking VOUT, loadstep and modeswitch did not check
       VOUT before the edge, and core_startup accepted 20 % around a running core and started only in
       low-power mode.
     - moderate
     - Each of these benches voids its run unless VOUT regulates before the edge or at the sample.
       core_startup uses the row's 10 % band, starts in both modes, reads the core's own current (its REF
       and FB come from 0.9 V, not from the core's supply) and loads X with the kit's pass device, so the
       same deck serves the drawn core alone.
     - The tests of the benches' control sections (run in ngspice on stand-in sources) and of the
       start-up measure hold a non-regulating case for each bench (tcltest, run by ``make test``);
       ``bias_startup``: 19.69 us at ss_cold on the drawn core, met
   * - DR-15
     - Thin margins for layout: 45.9 deg at ss_cold in low-power mode, 10.8 mV of output per uA of error
       at X, Cc's bottom plate on A.
     - moderate
     - Cc's bottom plate is on VOUT. M10, M10D and M12, and M11 and M11D, are each one common-centroid
       array on one source strap. Fast-mode quiescent current is 379 uA and the mode switch 18.4 mV. The
       50 deg target on the schematic was missed at three points (49.2 deg at best) after the attempts in
       the note on the phase-margin target.
     - ``pm_fast``: 46.9 deg at ff_hot, 0.1 mA; ``pm_lp``: 49.2 deg at ff_hot, 10 uA; both met on the
       extracted core, but under the 50 deg target, which stays in ``signoff/pending``
   * - DR-16
     - Rejection fell below 0 dB from about 1.5 to 4 MHz at tt and ff_hot. The bias line ng took supply
       ripple through the start-up pull-ups, and the ICG swing reached A through M10 earlier than it
       reached X through M12, p11 and M11, so Cc integrated the difference.
     - moderate
     - MOS capacitors hold ng to VSS and vb to VIN, and RD10 delays M10's gates as the p11 line delays
       M11's. The 1 MHz stretch row had three recorded attempts.
     - ``psrr_least`` (project): 9.7 dB at ss_cold, met; ``psrr_100k``: 29.2 dB at ss_cold, met;
       ``psrr_1m_stretch``: 9.9 dB at ss_cold, 13.6 dB at tt and 16.2 dB at ff_hot, missed


Review of the drawn core
------------------------

The drawn core was read again with its extraction, and its worst cases rerun with the core extracted, at
the three corners and at skewed corners. DR-19 to DR-21 come from the datasheet's curves and the sign-off
run's figures. The results are from the whole ``signoff run signoff/dunrail.toml`` and
``signoff run signoff/dunrail_core.toml`` of ``CI=true bash .ci/run`` in a clean clone on 2026-12-26, on commit
7603337, with the core extracted (capacitance only) and the pass cell, divider and output capacitor from
the schematic. The crossings come from single runs recorded in the crossings note.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix taken
     - Covered by, result
   * - DR-17
     - VOUT rose to VIN at every start: 1.80 V for 7.7 us at tt, VIN for 10 us at ss_cold. M10 followed ICG
       through RD10 within a microsecond, while the p11 line of M11 slewed for several, so M9 pulled X to
       its floor.
     - serious
     - A sense on p11 (MSP against a share of ICG in MSN), armed by the bias's KICK while the reference
       starts, pulls p11 down and holds X at VIN through MXH until M11 sources 90 % of its current. Nothing
       sits in M10's gate path. While the bias settles, X is held at VIN and MP is off; when the kick ends,
       the loop starts from X high and the pair's tail current brings X down.
     - Project rows at every corner, both modes, least and top load, VIN ramps of 100 ns, 10 us and 1 ms
       and EN: ``startup_peak_lp`` 26.4 mV (tt, 10 uA) and ``startup_peak_fast`` 22.7 mV (tt, 0.1 mA), met. The return from a supply dip to 1.1 V is not fixed: ``dip_return_lp`` 173 mV and ``dip_return_fast`` 90.8 mV, both at ff_hot at the least load, missed, with three
       attempts in the note on the start-up overshoot
   * - DR-18
     - The fast-mode bias took 99 us to start at sf, -40 C, 1.5 V, and core_startup gave no figure for a
       late start. bias_startup was 19.69 us at ss_cold.
     - serious
     - MG3, the switch of the fast mirrors' gate line, has its body on vf, so it no longer passes the last
       50 mV in subthreshold. MGU1 and MGU2 hold vf at VIN while the reference starts in low-power mode,
       and MFH holds FASTB at VIN in low-power mode, because a fast ramp coupled FASTB to mid-rail. The
       bench runs 200 us past its slow ramp.
     - ``bias_startup``: 10.47 us at ss_cold, 4.95 us at tt, 3.35 us at ff_hot, met, and under the 15 us target; project row ``bias_startup_temp`` at -40 and 85 C at every corner:
       10.47 us at worst (ss_cold, -40 C), met; the fifteen crossings, sf and fs among them, each on its latest run in the crossings note, within 12.4 us (schematic)
   * - DR-19
     - A 1.98 to 1.5 V step of VIN in 1 us took VOUT to 1.070 V in low-power mode at tt.
     - moderate
     - Traced: ICG falls 14 % from 1.98 to 1.5 V and reaches M10 through RD10 before it reaches M11 through
       M12 and the p11 line, and MP's own output conductance adds about 2 %. Three attempts in the first
       stage (a capacitor from VIN to A, a larger tail, a tail boosted with the load) were taken back. Not
       fixed.
     - Project rows ``line_step_lp`` and ``line_step_fast`` at every corner: 9.5, 6.5 and 10.8 % in low-power mode and 3.0, 5.6 and 3.4 % in fast mode at tt, ss_cold and ff_hot, missed, listed in
       ``signoff/pending``
   * - DR-20
     - The worst of one set of 30 seeds met 3 %, another set did not (3.10 % on the schematic).
     - moderate
     - The mean plus three sigma of the same seeds is held as well. The common-gate family makes 79 % of the
       variance and the input pair 3 %, so the pair was not made larger.
     - Project rows ``vout_lp_3sigma`` and ``vout_fast_3sigma`` at every corner and input limit: 2.59 % in low-power mode and 2.34 % in fast mode, both at ff_hot and 1.98 V, met, over the 2.5 % target in low-power mode. An earlier run of the whole sign-off, with MXH an lvt device, missed the low-power rows at ff_hot (see the note on the kick switch);
       they judge the runs of the locked mismatch rows and add none
   * - DR-21
     - 46.9 deg in fast mode at 0.1 mA at ff_hot with the core extracted, 44.7 deg with no load.
     - moderate
     - A 2 pF MIM capacitor across the divider's top unit removes the pole at FB. The full-load margin, set
       by the loop through Cc, M9 and MP, does not gain from it, and a larger pair cost 2 to 4 deg, so the
       room went to the light loads.
     - ``pm_fast``: 49.6 deg at ss_cold, 10 mA (probe at X); 52.6 deg at ff_hot, 0.1 mA; ``pm_lp``: 50.9 deg at ff_hot, 10 uA; project row ``pm_fast_noload``: 48.4 deg at tt; the 50 deg
       target is missed and listed in ``signoff/pending``
   * - DR-22
     - Macro extracted: 21.45 dB at 100 kHz at ss, 1.98 V, -40 C. The capacitor's VSS sheet loaded PMOS gate lines.
     - moderate
     - A metal2 shield on VIN over the PMOS rows, and the bias row reordered.
     - ``macro_psrr_100k``: 22.65 dB, met
