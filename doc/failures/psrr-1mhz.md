# Regulator: supply rejection at 1 MHz under the 15 dB stretch row

With the two capacitors on ng (see the note on supply ripple amplified into VOUT), the psrr bench (fast mode,
10 mA, schematic) gave 10.1 dB at 1 MHz at tt, 16.3 dB at ss_cold and 10.3 dB at ff_hot, against the
specification's stretch row of 15 dB. The outer loop has about 14 dB of gain at 1 MHz, so at 10 dB the
open-loop path from VIN to VOUT still carried more than the ripple itself.

## Trace

We added probes at 1 MHz to a copy of the psrr bench at tt. As a share of the ripple on VIN:

| Node | Ripple |
|---|---|
| ng (to VSS) | 2.9 % |
| vp (to VIN) | 4.3 % |
| vb and vf (to VIN) | 8.0 % |
| FB | 23 % |

In copies of the netlist with an ideal 1 nF capacitor (diagnosis only, never the design) the row reached
18.8 dB with ng held to VSS, 11.6 dB with vp held to VIN and 23.0 dB with vb and vf held to VIN. The output
mirrors' gate line vb takes the ripple of ng through MG1 and adds its own, and carries it as Vsg into ITAIL,
ICG and IBLEED. The ICG swing then reaches VOUT through Cc as before.

## Attempts

All figures come from `signoff sim signoff/dunrail.toml psrr --corner CORNER` and
`signoff sim signoff/dunrail.toml core_startup --corner CORNER` on the schematic, 2026-12-25.

| Attempt | Change | At 1 MHz, tt / ss_cold / ff_hot | Core start-up at ss_cold | Outcome |
|---|---|---|---|---|
| before | two CNG units | 10.1 / 16.3 / 10.3 dB | 14.7 us | missed |
| 1 | six CNG units (about 20 pF on ng) | 14.7 / 17.6 / 15.2 dB | 27.5 us | missed at tt, start-up row broken, taken back |
| 2 | ten CNG units (about 34 pF on ng) | 16.2 / 17.9 / 17.0 dB | 36.0 us | start-up row broken, taken back |
| 3 | two CNG units, three pfet_01v8_lvt W 20 L 20 units from vb to VIN (CVB_) | 17.0 / 18.6 / 17.8 dB | 14.6 us | met |

More capacitance on ng costs start-up time at ss and -40 C, because the start-up branch and the 1 uA
reference charge it slowly. The 100 us ramp in low-power mode took 5.0, 19.6 and 31.0 us to settle with two,
six and ten units. A capacitor on ng is also a poor one, because ng sits at 0.52 to 0.62 V, close to the
NMOS threshold. vb sits 0.50 to 0.77 V below VIN (ff_hot to ss_cold), where the lvt PMOS capacitors are
inverted, and it starts at VIN with them, so the start is not delayed.

With attempt 3 the least rejection from 100 kHz to 10 MHz is 13.4, 11.9 and 13.4 dB and rejection at
100 kHz is 30.3, 25.5 and 33.3 dB (tt, ss_cold, ff_hot). The core start-up takes 3.5, 14.6 and 4.1 us. The
mode switch gives 40.3, 31.1 and 38.2 mV, and the system bench starts in 8.1 us at ss_cold and 7.3 us at
ff_hot with the function row at 1.84 and 1.97 %. The stability bench at tt and ss_cold gives the
same least margins as before, 45.9 deg in low-power mode at 1 mA and 49.1 deg at X in fast mode at 10 mA,
both at ss_cold.

## After the rework of the first stage

Attempt 3 met the row on the design of its time. The later rework of the first stage for accuracy, with the
slower mode edges, brought rejection at 1 MHz back to 11.2, 13.8 and 11.3 dB (tt, ss_cold, ff_hot, same
command, 2026-12-25), and rejection at 100 kHz below its row (see the note on rejection at 100 kHz after that
rework). The three attempts are spent, so the stretch row stands as missed with 11.2 dB at tt as its figure
on the current design. CNG_ and CVB_ stay, because the rework keeps the path through vb that they damp.
On the first rework alone, taking CVB_ out moved rejection at 1 MHz at tt from 13.9 to 6.0 dB.

## Three attempts after the review of the drawn core

The sign-off run with the core extracted gave 13.6, 9.9 and 16.2 dB at 1 MHz (tt, ss_cold, ff_hot) and
29.2 dB at 100 kHz at ss_cold. All figures below are from `signoff sim signoff/dunrail.toml psrr --corner
CORNER --schematic`, schematic. On the schematic, before the attempts (commit 13536aa), the bench gave 18.9,
14.8 and 22.0 dB at 1 MHz, so the extraction costs about 5 dB there.

We probed the ripple at 1 MHz and 100 kHz at ss_cold in a copy of the bench, with an ideal 1 nF capacitor
holding one node at a time (diagnosis only, commit 4430a39). VOUT moved from -15.0 dB at 1 MHz and -28.0 dB
at 100 kHz to:

| Node held | At 1 MHz | At 100 kHz |
|---|---|---|
| VCN to VSS | -17.9 dB | -38.4 dB |
| p11 to VIN | -16.9 dB | -8.7 dB |
| ICG or ITAIL to VSS | -15.7 or -15.0 dB | -23.3 or -27.9 dB |
| d1, d2 to VIN, or n7 to VSS | -10.0 to -11.1 dB | -21.2 to -22.0 dB |

A plain 1 pF from p11 to VSS gave -21.6 dB at 1 MHz and -44.1 dB at 100 kHz. The rejection at 100 kHz is a
partial cancellation between the ICG path and the others, which is why holding ICG makes it worse.

| Attempt | Change | At 1 MHz, tt / ss_cold / ff_hot | At 100 kHz | Least, 100 kHz to 10 MHz | Outcome |
|---|---|---|---|---|---|
| before | commit 13536aa | 18.9 / 14.8 / 22.0 dB | 50.3 / 28.0 / 48.3 dB | 14.1 / 12.6 / 13.5 dB | |
| 1 | CFF, 2 pF across the divider's top unit (commit 4430a39) | 19.1 / 15.0 / 22.1 dB | 50.3 / 28.0 / 48.3 dB | 14.8 / 13.0 / 14.5 dB | kept for the margin, no help here |
| 2 | CVCN in three units, 10 pF (commit fe2d349) | 21.3 / 17.3 / 24.7 dB | 37.9 / 33.7 / 47.9 dB | 15.1 / 13.4 / 14.8 dB | kept |
| 3 | tail current boosted with the load (fe2d349 with the sense device of the note on the line step) | 31.4 / 26.8 / 33.9 dB | 47.6 / 40.9 / 56.4 dB | 20.0 / 15.9 / 20.8 dB | taken back, the probe at X gives no figure |

Two units of CVCN gave 20.8, 16.8 and 24.1 dB at 1 MHz and 42.0, 30.7 and 56.7 dB at 100 kHz. Three units
move the core start-up at ss_cold by nothing (20.74 us on the schematic with one unit and with three, core
start-up bench). The rows of the mode switch at ff_hot stay between 6.9 and 15.6 mV (modeswitch bench,
schematic, fe2d349, rising and falling at 0, 0.1 and 1 mA).

Attempt 2 reaches 30 dB at 100 kHz at every corner on the schematic and 17.3 dB at 1 MHz at ss_cold. With the
5 dB that the extraction cost before, the stretch row is likely still missed at ss_cold once the core is
redrawn. Attempt 3 shows that more gm in the pair at full load is the strongest lever. The note on the line step
says why the boosted tail in that form cannot stay.
