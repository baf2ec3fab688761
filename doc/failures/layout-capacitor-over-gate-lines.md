# Macro: the output capacitor's VSS sheet took rejection at 100 kHz under 22 dB

The output capacitor lies upside down over the core's rows, and its bottom plates and the metal3 sheet
that joins them are on VSS. On the macro's own extraction (whole macro extracted), in fast mode at 10 mA,
the psrr deck gave 21.45 dB at 100 kHz at ss_cold, 1.98 V and -40 C, and 23.63 dB at 1.5 V, against the
specification's 22 dB (`signoff sim signoff/dunrail_macro.toml psrr --corner ss_cold --at vdd=1.5,1.98`,
commit b044643). The regulator's benches never saw it, for two reasons:
- The locked corners put the slow process at 1.5 V only, where the macro still gave 23.6 dB.
- They run the leaves from their own extractions with the route capacitance lumped to VSS, which cannot
  reach the core's inner nets. The inner loads had been checked against the phase margin only.

## Cause

Against the core's own extraction, the macro's adds to VSS on p11 187 fF, icg10 111 fF, icg 108 fF, A 99 fF,
ng 58 fF, vcn 50 fF, itail 44 fF, vf 39 fF, vp 29 fF and vb 28 fF. To find which of these matter we took
each net's extra capacitance to VSS out of a copy of the macro's netlist (diagnosis only) and reran the deck
at ss_cold and 1.98 V:

| Extra load taken out | At 100 kHz |
|---|---|
| none | 21.45 dB |
| p11 | 22.04 dB |
| vf | 21.67 dB |
| vp | 21.60 dB |
| vb | 21.59 dB |
| icg10 | 21.59 dB |
| icg, A, ng, vcn, itail, each alone | 21.45 to 21.47 dB |
| all 22 nets above 10 fF | 22.80 dB |

The loads that matter most are on the gate lines of PMOS devices: p11 of M11, vb and vf of the output
mirrors, vp of the beta multiplier. These lines are referred to VIN, so a share of them held to VSS moves
their devices' currents with the ripple, and M11's current reaches X directly. Of the NMOS lines, which are
referred to VSS, ng, icg and vcn lose nothing. icg10, M10's gate behind RD10, is the one that costs
rejection (0.14 dB); we have not traced why. Moving p11's extra load to VIN instead of taking it out gave 22.12 dB,
so the shield may go to VIN.

## Attempts

1. A metal2 plate on VIN over every PMOS row, inside its guard ring, between the devices and the sheet.
   21.94 dB at 1.98 V and 24.58 dB at 1.5 V. p11's extra load fell to 84 fF, but vb, vf and vp kept
   26 to 30 fF each. Their load lay on their metal2 tracks in the channel above the bias PMOS row, which
   ran to MG2 and MR3 at the row's far end, about 250 um under the sheet.
2. The plate of attempt 1, and the bias PMOS row reordered so that the devices with a drain on vp, vb or
   vf (MR3, MR4, MG2, MD3, MD1, MG5, MG4, MGU2 and MGU1) come first, next to the spines. vb's and vp's
   extra loads fell to 7 and 6 fF. 22.65 dB at ss_cold, 1.98 V and -40 C, 25.34 dB at 1.5 V, and at least
   26.80 dB at every other corner, input limit and temperature end. Kept.

The figures of both attempts come from the same command on the tree of commit b044643 with the change. The
row macro_psrr_100k of `signoff/dunrail_macro.toml` gives the same 22.65 dB in the clean-clone CI run of
commit d33f975.

## What remains

p11 keeps 84 fF to VSS on its metal2 tracks in the channels of the two M11 rows under the capacitor, and
vf 29 fF on its track to MO4 in the load row. Taking these and icg10's load out of a copy of the netlist of
attempt 2 gives 23.37 dB, and p11's alone 22.96 dB, but p11's costs 0.54 dB at 1 MHz. The row holds
with 0.65 dB of room, so they stay.

The plate adds 69 fF from X to VIN in the core's own extraction, over the drains of M11 and M6. With every
leaf extracted this costs about 0.7 deg of phase margin in fast mode with no load (46.98 against 47.66 deg
at tt) and in low-power mode at 10 uA (49.50 against 50.23 deg at ff_hot), from `signoff sim
signoff/dunrail.toml stability` at those corners on the same tree.
