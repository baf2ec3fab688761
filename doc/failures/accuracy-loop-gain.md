# First stage: too little gain and too much mismatch for a plain divider

With the divider back to a plain three-quarter tap (four equal units), the regulation bench at ss_cold
(`signoff sim signoff/dunrail.toml regulation --corner ss_cold --samples 30`, schematic) gave 2.20 % in
low-power mode and 2.51 % in fast mode without mismatch, and 4.19 and 4.96 % on the worst of 30 seeds
(seed 18). The mismatch rows allow 3 %.

Operating points at ss, -40 C, 1.5 V showed three causes:
- The stage gain gm1/(gds6 + gds11) was only about 20 in low-power mode and 25 in fast mode. M11 at
  L 4 had a gds/Id of 0.05 to 0.09 per volt, so its current followed X by 0.23 uA between no load and
  1 mA, which the pair had to cancel.
- At 1.98 V and 85 C the mirror units of L 1 let M5 run 40 % above M3 (its drain sits near ground, M3's
  at a diode drop below VIN), which gave +1.9 % with no load.
- The worst seeds came mostly from M11 against its diode. At -40 C the units ran in weak inversion, where
  a threshold error turns into the largest current error.

Attempts, figures from operating-point runs of 30 seeds at the worst corner:

| Change | Nominal range | Worst seed |
|---|---|---|
| M11 family at L 8 | -0.92 to +1.89 % | 2.22 % |
| mirror units W 2.5 L 2 instead of W 5 L 1 | -0.94 to +0.83 % | 1.96 % |
| ICG units W 30 L 8, M11 W 15 L 16 | -0.6 to +3.4 % at ff, 85 C | 2.2 % at ss_cold |
| M11 W 20 L 12 | -0.6 to +1.8 % | 2.7 % at ss_cold |
| M11 W 30 L 12 nf 2, bias reference units of 8 um2 | -0.8 to +1.3 % | 2.20 % at ff_hot |

W 15 L 16 put M11 so deep in strong inversion that at ff, 85 C with no load, where X sits only 0.34 V
below VIN, it left saturation. W 30 L 12 keeps W/L at 2.5 for that headroom and L long enough for
matching. The spread of A over seeds (39 mV sigma) came from IREP, whose reference mirror used units of
2 um2. Units of 8 um2 on the vp line cut it to 16 mV, and ten replica resistor units keep A at least
50 mV above Vdsat of M8 and M10 on every seed at ss_cold in fast mode.

The signoff regulation run of that state gave 1.86 and 1.65 % at ss_cold and 2.20 and 2.01 % at ff_hot
(worst of 30 seeds at each input limit, schematic, 2026-12-25).

After the merge of the rejection and mode-edge work, a schematic run of the regulation bench at ss_cold and
1.5 V with 30 seeds (`signoff sim signoff/dunrail.toml regulation --corner ss_cold --at vdd=1.5 --at
temp=-40`, 2026-12-25) gave 3.10 % in low-power mode at 1 mA on seed 8 (VOUT 1.163 V, 1.174 V with no
load), with a sigma of 0.63 %. The devices added since then take their mismatch draws in between, so the
same seed numbers draw other values than in the runs above. The whole sign-off run with the core extracted
gave 1.75 % at ss_cold and 2.20 % at ff_hot on its own draws. The accuracy therefore holds the locked rows
in the sign-off run but not with the margin that the 2.5 % target asks for; it stays open in
`signoff/pending`. No fix has been tried yet.
