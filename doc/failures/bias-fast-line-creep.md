# Bias: the fast mirrors' gate line crept onto vb for 90 us at sf, -40 C

The core start-up bench at a corner of process sf, 1.5 V, -40 C with high R and C, with its window
lengthened to 300 us, gave 81.8 us for the 100 ns ramp and 88.1 us for the 100 us ramp in fast mode
(`signoff sim` of core_startup on a copy of the core's configuration with that corner, schematic,
commit 1f96fc3). Low-power mode started in 8.8 and 9.1 us.

In fast mode the fast mirrors' gate line vf is joined to vb by MG3, a PMOS switch with its gate on FASTB.
At power-up vf starts at VIN (CVF is tied to VIN) and is pulled down to vb. vb had settled at 0.678 V within
5 us, but vf was at 0.740 V at 12 us, 0.698 V at 50 us and 0.681 V at 200 us. MG3 passes vb's level with
its source near 0.7 V and its body on VIN, so its threshold carried about 0.8 V of body bias and it ran in
subthreshold for the last 50 mV. The fast currents followed vf. The injection of the start-up and the
reference itself were not the cause: ng settled within 3 us.

## Fix

- MG3's body is on vf. In either mode vf sits at or above vb, so the well stays reverse biased, and the
  switch no longer sees the body bias. vf then follows vb to within 1 mV by 12 us. When vb rises above vf
  (at a disable in fast mode), the well's diode carries vf along, as MG3 itself would.
- MGU1 and MGU2 hold vf at VIN while KICK is high in low-power mode. At power-up FASTB starts at 0 V, and
  the stronger MG3 would join vf to vb until the preset raised FASTB; only MG5's 40 nA would then bring vf
  back.

The bench's window now ends 200 us after the slow ramp, so that a start as late as this one gives a figure
instead of no value.

## Runs

A first try of the longer window with a 100 ns step limit gave 99.9 us at ss_cold in low-power mode: the
supply current read through the bench's source rang between 30 and 40 uA from one step to the next. The
window keeps the default step limit of 20 ns.

The figures after the fix are in the crossings record.

## The same fix delayed the start at ff, 85 C

With MG3's body on vf, the core start-up bench at ff_hot gave 25.4 us in low-power mode after the 100 ns
ramp, against the 20 us row, and 30.7 us at the crossing ff_hot_rc_high (schematic, commit e047296; 17.4 us
at ff_hot before the change). The 100 ns ramp couples FASTB to mid-rail through its capacitors. KICK, which
arms MGU1, stays under 13 mV when the reference starts inside the ramp, so nothing held vf, and the
stronger MG3 pulled it 0.22 to 0.29 V below VIN. The fast mirrors then ran until MG5's 40 nA had brought
vf back, with the core's supply current near 1.5 times its final value for 20 to 30 us.

MFH now holds FASTB at VIN whenever MODE is low, so MG3 stays off in low-power mode from the first
nanoseconds of a ramp. The edge into fast mode keeps its slow ramp. Holding FAST low in low-power mode as
well took the fast-to-low-power edge at 1 mA from 17.6 to 40.5 mV at ff_hot, so FAST keeps its slow fall.
On the schematic (commit 40ff834, `signoff sim` of core_startup at ff_hot and of a copy of the
crossings configuration):

| Corner | Start-up |
|---|---|
| ff_hot | 2.35 us |
| ff_hot_rc_high | 2.60 us |
| fs_hot_high | 2.45 us |
| sf_cold_low | 12.16 us |

The modeswitch bench then gave 20.3 mV for mode_switch and 32.0 mV for mode_fall_1m, both at ff_hot, the
worst corner.
