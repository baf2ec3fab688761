# Bias: fast-mode currents less than half their target

The block bench at tt gave 5.6 uA on ITAIL in fast mode instead of 12 uA, with vf equal to vb.

The output mirrors were single devices with many fingers (W 20, nf 20 against W 4, nf 4). The block bench ran in plain ngspice, which bins the kit's models on the total width, so a 20-finger device of 1 um fingers does not carry five times the current of a 4-finger one. The kit's own mode (`set ngbehavior=hsa`, which signoff uses) bins per finger; the bench was not rerun in that mode before the change. A single-device check at tt showed 2.24 uA for W 4, nf 4 and 3.37 uA for W 20, nf 20 at the same bias, and W 4, nf 8 does not even pass the model's parameter check.

Every ratioed device is now a repeated nf=1 unit (nfet W 4, L 2 and pfet_01v8_lvt W 1, L 2), so the ratios are exact.
