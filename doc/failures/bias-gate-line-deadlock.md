# Bias: output gate line held at VIN after power-up

The block bench (100 ns VIN ramp, EN high, MODE low) was run at tt. Every output carried under 1 nA and vb sat at 1.72 V.

The starved pull-ups of FAST and FASTB took their bias from vb. Both slow outputs start at 0 V, so FASTB was low while FAST was low, MG3 and MG4 conducted together and tied vb to VIN. The starved pull-up of FASTB then had no current, and the state held.

We moved the starved pull-ups to vp, the reference's own gate line, and made MG4 weak (W 0.42, L 20) so that it cannot pull vb far while the edges overlap. FASTB then charged within about 1 us of power-up and vb recovered. The starved currents were later cut to tens of nA for a slower mode edge (`doc/failures/ota-mode-switch.md`), so the charge now takes tens of us.
