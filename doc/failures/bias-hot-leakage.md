# Bias: FASTB stuck at 0.39 V in fast mode when hot

The block bench at ff_hot (ff, VIN 1.98 V, 85 C) left FASTB at 0.39 V in fast mode, so its 10 to 90 % edge was never reached. An operating point at the same corner showed 0.34 uA leaking through MF17 and 0.15 uA through MF12, both off pfet_01v8_lvt devices of L 0.35, against a 0.5 uA starved pull-down.

A pfet_01v8_lvt of W 1 leaks 0.41 uA at L 0.35 but 6 nA at L 1 at that corner. Every lvt PMOS switch and inverter device of the bias now has L 1. FASTB then reached 1 mV in fast mode at ff_hot, and the disabled supply current there fell from 1.7 uA to 93 nA. The starved currents were later cut to tens of nA, and FASTB's level at ff_hot has not been measured on the block bench since; the whole regulator meets its fast-mode rows there.
