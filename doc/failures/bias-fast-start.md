# Bias: fast mode started only after the slow mode edge

The core start-up bench with MODE tied to the supply gave 20.9 us at ss_cold (100 us ramp), against the
20 us start-up row, and 21.6 us once the mode edges were slowed for the p11 line. EN low also forced FAST
low, so every enable with MODE high started on low-power bias and went through the whole slow edge.

FAST and FASTB now take the level of MODE at once while EN is low, and while the reference has not
started (kick high). Only a change of MODE while the regulator runs goes through the slow edges. The same
bench then gave 5.6 us for the 100 ns ramp in fast mode and 18.9 us for the 100 us ramp (ss_cold,
schematic, 2026-12-25). The 100 us case still waits out part of the edge, because the reference starts
well before VIN is at 95 % and the preset lets go then.

The FASTB pull-down MF14 was later lengthened from L 4 to L 5 to slow the edge into fast mode at ff, 85 C.
With the core drawn, the core start-up bench then gave 20.8 us at ss_cold on the extraction and 21.9 us
on the schematic (`signoff run signoff/dunrail_core.toml`, 2026-12-25). Once RD10 had quietened both mode
edges, L 5 was no longer needed there, so MF14 is back at L 4: 19.69 us at ss_cold on the extracted core in
the sign-off run, with the mode-edge rows at 23 mV or less.
