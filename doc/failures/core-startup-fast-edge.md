# Core: fast-mode start-up past 20 us on the extracted core at ss_cold

The core start-up bench starts the core with MODE high as well as low. In fast mode its supply current only
reaches its final value once FAST has risen, and FAST is driven by a starved inverter of about 25 nA, so
the bias currents ramp over about 10 us. The start-up row therefore reads the FAST edge as well as the
reference's start.

On the schematic (`signoff sim signoff/dunrail.toml core_startup --corner ss_cold`, 2026-12-25) the
100 ns ramp in fast mode settles 13.9 us after VIN reaches 95 %, and the row's figure is 14.6 us against
20 us.

We ran the same deck on a capacitance-only extraction of the core as drawn on 2026-12-25, in which the
bias's bypass capacitors (CNG_ and CVB_) were not drawn yet. At ss_cold the reference started within about
10 us, but FAST then took until about 36 us, and the figure was 30.5 us (6.1 us at tt). The extraction puts
about 80 fF of wiring on FAST, 43 fF of it to FASTB, which moves the other way, beside about 270 fF of MOS
capacitance that the starved inverter charges. This is the likely cause. We have not separated it from the
reference's own start, which also came about 2 us later than on the schematic.

There is no fix yet. The starved inverters of FAST and FASTB belong to the work on the mode edges and the
fast-mode ready time (findings DR-12 and DR-13 of the review of the design as built), and a faster edge at
the start must not give back the mode switch's margin. Until that work lands, the start-up row of the drawn
core is expected to miss at ss_cold.

## After the mode preset

The bias now presets FAST and FASTB to MODE while disabled and while the reference starts, and its mode edges
are slower. On the schematic of that design (`signoff sim signoff/dunrail.toml core_startup --corner
ss_cold,ff_hot`, 2026-12-25) the row misses at both locked extremes:
- ff_hot, 21.2 us: after the 100 ns ramp in low-power mode the supply current starts above its final value
  and decays into the band slowly, so part of the fast bias is on at first.
- ss_cold, 20.7 us: on the 100 us ramp in fast mode the fast currents approach their value slowly after the
  reference starts near the end of the ramp.

The crossings show the same at ff_cold_high (78.8 us), ff_hot_rc_high (26.5 us) and ss_cold_rc_low (23.9 us).
The drawn core has not been rerun on this design, because its layout does not have the new devices yet.
These misses belong to the work on the mode edges and are not mended here.
