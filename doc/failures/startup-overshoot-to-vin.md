# Regulator: VOUT overshoots to VIN at start-up again

The datasheet's start-up curve (startup plot deck, tt, extracted, commit 221d525) shows VOUT at VIN for
several microseconds whenever the regulator starts, loaded by 120 kOhm:

| Start | Low-power mode | Fast mode |
|---|---|---|
| VIN ramp of 10 us, EN tied to VIN | above 1.236 V for 8.1 us | 2.3 us |
| EN rising at 1.8 V | above 1.236 V for 7.7 us | 1.6 us |

The system bench at tt (`signoff sim signoff/dunrail.toml system --corner tt`, extracted, commit 221d525)
shows the same, with VOUT at 1.80 V from about 4 to 12 us after EN. Its start-up row measures the last
entry into the 3 % band (12.4 us), so it passes. The same plot deck with every cell from the schematic
(low-power mode, 10 uA current sinks as loads, commit afeb473) also reached 1.80 V, so the extraction is not
the cause.

The fix in the note on the pass cell's overshoot at enable (a slow release of MPU) gave peaks of 1.224 V at
tt when it was made. It no longer holds on the present design. No row limits the overshoot, and the cause
has not been traced or fixed.
