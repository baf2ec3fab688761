# Benches: figures taken without checking that the regulator ran

The review of the design as built (finding DR-14) showed four benches that could give a passing figure from a
circuit that was not working:
- quiescent read the supply current without looking at VOUT, so a bias that never started drew little and
  passed;
- loadstep and modeswitch did not look at VOUT before the edge, so a loop stuck with MP fully on passed;
- core_startup accepted a ramped core within 20 % of the running one, twice the band of the start-up row,
  so the start-up injector left half on (the case of the bias start-up leak) passed, and it started only in
  low-power mode.

The measurement code now has a `regulated` figure, which fails the post script, and with it every figure
of the run, when VOUT leaves 1.2 V by more than 3 % anywhere in a window. quiescent takes its currents
through the same script, with the check over each sample window. loadstep checks the 5 us before the
step and modeswitch the 5 us before MODE rises. core_startup uses the 10 % band, starts both modes from
both ramps, gives the later of its four times, and fails the run with an `Error:` line when the core started
by hand draws under 10 uA. Each bench has a non-regulating case in the measurement tests.

These checks have since moved into the decks, as meas and let lines: each bench echoes an `Error:` line,
which voids its run, when VOUT is outside 3 % of 1.2 V where it measures. The non-regulating cases now
run each deck's own control section in ngspice on stand-in sources.

Schematic runs at tt, 2026-12-25, after the change: quiescent 63.6 and 386.4 uA with VOUT within 1.40 and
0.97 %, loadstep 52.4 mV and 131 ns with VOUT within 0.28 % before the step, modeswitch 40.2 mV with VOUT
within 0.24 % before the edge.

## The core start-up fixture

Two more faults of core_startup showed when it was made to serve the drawn core as well:
- The fixture fed REF and FB from the core's own supply through 10 kOhm, against the 0.9 V level through
  another 10 kOhm. REF sat at 1.35 V at tt, and 90 uA of the bench's own resistor current flowed through the
  supply source that the figure reads. The running core read 134 uA in low-power mode for 44 uA of its own,
  so the 10 % band was in fact 30 % of the core's current.
- The core started by hand is set up by an `.ic` on ng inside it. For an extracted cell, signoff renames
  xcore.xbias.ng to xcore.xbias_ng only where the instance line that names the cell sits at the top of the
  deck. The cores sat inside the fixture subcircuit, so the name was left as it was, ngspice warned of an
  initial condition on a node that does not exist, and signoff voided the run.

REF and FB now come from the 0.9 V source alone, and every core is placed at the top of the deck on one
line, with the sources and loads in a fixture beside it. On the schematic
(`signoff sim signoff/dunrail.toml core_startup --corner CORNER`, 2026-12-25) the running core draws 43.6 uA
in low-power mode and 231 uA in fast mode at tt, and the start-up figure is 3.49 us at tt (3.17 us before)
and 14.7 us at ss_cold, where the fast-mode start waits for the slow FAST edge.

