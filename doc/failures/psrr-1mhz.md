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
