# First stage: a 1:4 mirror ran 3 % high

A DC run of the first stage with MP, the divider and ideal bias currents at tt put FB 8.5 mV off REF at 1 mA.
The operating point showed M10 at 10.32 uA against 4 x 2.5 uA from its diode, with equal drain voltages.

M10 was one device (W 20, nf 4) and its diode another (W 5, nf 1). That run was plain ngspice, which picks the
model bin from the total width, so the two landed in different bins. A single-device check gave 13.77 uA for
W 20, nf 4 against 4 x 3.338 uA for the unit; in the kit's own mode (`ngbehavior=hsa`, as signoff runs) the two
agree exactly.

Every mirror is now built from one unit size per family, repeated, so the ratio holds in either mode and each
unit draws its own mismatch.
