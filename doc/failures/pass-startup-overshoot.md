# Pass cell: VOUT overshot to VIN at enable

The system bench (EN rising 10 us after VIN, low-power mode, 10 uA) met its start-up row at every corner, but
VOUT peaked at 1.81 V at tt, 1.50 V at ss_cold and 1.99 V at ff_hot within 1 us of EN. No row limits the
overshoot; the peak was read from the bench's waveform.

While EN is low MPU holds X at VIN. It let go within a few nanoseconds of EN rising, while FB was still at
0 V. The first stage then pulled X to ground within about 100 ns, MP charged the 100 pF at tens of mA, and the
loop, which answers in about 1 us, could not pull X back up in time.

The inverter that turns MPU off now has a weak pull-up (two lvt PMOS of 0.42/20 um in series) and a 3.4 pF
NMOS capacitor on its output, so MPU lets go of X over about 10 us and VOUT rises with it. Its pull-down is
unchanged, so EN low still grabs X at once. The same bench then peaked at 1.224, 1.202 and 1.224 V, and the
start-up row moved from 5 to 8 us at tt.
