# Layout: bias resistor too close to an NMOS

Magic's DRC through `signoff run signoff/dunrail_core.toml --only drawn` (2026-12-25) found one error,
rpm.3 + rpm.6 + nsd.5a (precision resistor less than 0.525 um from N+ diffusion), where the last dummy
of the bias resistor chain met the next NMOS in the capacitor row at the 0.5 um gap between devices.

A resistor unit now leaves 1.0 um to whatever follows it, and both decks report no error.
