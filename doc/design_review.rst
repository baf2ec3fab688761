Design review
=============

The plan of Dunrail was reviewed twice before and during the first cut. The first review worked concrete
cases through the plan by hand and checked two threshold figures with a DC sweep of single devices. The
second review read the plan and the specification only and simulated nothing. Each case that held is listed
below with the fix we took and the row or run that covers it. Results are from the whole
``signoff run signoff/dunrail.toml`` of 2026-12-25, the run that ``make test`` and CI make, and every figure
is a schematic figure.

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
