# Regulator: a 1 us supply step pulls VOUT 6 % down in low-power mode

The line step bench (`benches/linestep.sp`) steps VIN from 1.98 to 1.5 V in 1 us and back, at 1 mA in
low-power mode and 10 mA in fast mode, and gives the worst excursion of VOUT from 1.2 V. On the schematic
(`signoff sim CONFIG linestep --corner CORNER --schematic --at fast=0,1`, with CONFIG a copy of
signoff/dunrail.toml that adds the bench):

| Corner | Low-power, commit 4430a39 | Fast, commit 4430a39 | Low-power, commit fe2d349 | Fast, commit fe2d349 |
|---|---|---|---|---|
| tt | 6.09 % | 1.69 % | 5.85 % | 1.89 % |
| ss_cold | 4.87 % | 2.19 % | 4.06 % | 2.31 % |
| ff_hot | 6.55 % | 2.76 % | 6.81 % | 3.11 % |

At tt and ss_cold the worst point is the falling step in low-power mode (1.127 V at tt). At ff_hot it is the
rising step, in both modes: VOUT falls to 1.118 V in low-power mode and 1.163 V in fast mode after VIN rises
(commit fe2d349), because X overtakes VIN and MP's Vsg ends 4.7 mV below its final value at the end of the
edge. The datasheet's line-step curve gave 1.070 V at tt with the core extracted, on a different sequence. The
target is 3 %.

## Trace

We ran the bench's deck at tt in low-power mode with more nodes saved (schematic, commit 4430a39):
- MP's current falls by only 10 uA (1 %) during the step. X follows VIN and MP's Vsg grows by 20 mV of the
  24.5 mV that the lower Vsd needs. The 1 % shortfall, over 1 us on the 100 pF, is the dip.
- An AC run of the same point puts VOUT at 0.21 of the supply ripple at 300 kHz, so the step is a rejection
  problem in the low-power loop's band, not a slew.
- With the bias on its own constant supply (diagnosis only, a copy of the core netlist) the same deck gave
  2.1 %. Holding ICG alone that way gave 2.6 %, VCN alone 5.2 %, ITAIL alone 5.0 %.

Most of the dip at tt therefore comes from ICG, which falls by 14 % between VIN 1.98 and 1.5 V (7.8 to 6.7 uA
in the operating point at tt, low-power mode, 1 mA; ITAIL falls by the same share). The drop reaches M10, the
sink at A, through RD10 sooner than it reaches M11, the source into X, through M12 and the p11 line. While M11
still gives the old current and M10 already takes less, X rises and MP turns down. On the rising step it is
the other way round, and VOUT rises to 1.228 V. MP's own output conductance alone accounts for the remaining 2
%. On commit fe2d349, ICG alone from the constant supply gives 2.0 % at tt in low-power mode, and a 1 MOhm,
3.4 pF filter on the tail's gate takes only 0.2 % more off. At ff_hot the same constant ICG leaves 2.4 % in
fast mode but 11.9 % in low-power mode, so the rising step there has another cause. In the bench's deck at
ff_hot in low-power mode with more nodes saved (commit fe2d349), p11 falls 6 mV behind VIN during the rising
edge, which gives M11 about 2 uA more into X, but this has not been confirmed.

A capacitor of 1 pF from p11 to VSS (diagnosis only) lifted the least VOUT on the falling step from 1.127 to
1.178 V, but gave a larger excursion the other way (4.9 % in all), and 3 pF upset the run (47 %). The p11 line
and ICG belong to the common-gate family and the bias, which this work did not change.

## Attempts in the first stage

| Attempt | Low-power, tt | Other corners | Outcome |
|---|---|---|---|
| MIM capacitor from VIN to A (0.5, 2, 4 pF), so M9 draws charge from X as VIN falls | 5.83, 5.41, 7.59 % | not run | taken back, too weak |
| Half again the tail current (M0 in nine units) | 4.03 % | not run | taken back, 39.7 deg at light load |
| Tail current boosted with the load: a 4 um pfet_01v8 copy of MP (MPS, gate on X) into an nfet diode, less a dead zone of a third of ITAIL, mirrored twice into the tail and limited to four times ITAIL | 2.28 % (fast 0.34 %) | ff_hot 2.89 % (fast 0.65 %) | taken back, see below |

The boosted tail met 3 % on the schematic and left the light-load margins unchanged, but the stability bench's
probe at X gave no figure at 10 mA in fast mode at tt and ff_hot and at 1 mA in fast mode at ss_cold ("the
loop gain is not positive at the first frequency"). The pair supplies the systematic current at X (I10 less
I11, about 0.5 uA at 10 mA) as a fixed share of the tail, so a larger tail puts more current into X, which
lowers X and raises MPS's current again. That inner loop, X to MPS to the tail and back through the pair, has
a gain above one at DC. We moved MPS into a copy of the pass cell, on MP's side of the probe, with its current
brought to the first stage through a new port (diagnosis only, netlists under build/). The probe at FB then
failed at the same three points instead (FB's loop gain at 1 kHz negative, -176.8 deg at ff_hot), because the
inner loop is then closed while FB is cut. The inner loop would also latch X low whenever the outer loop is
lost, for example in saturation at start-up, so the boosted tail in this form is unsafe and not a probe
artefact. Its sign follows the pair's systematic and random current at X, which mismatch can take either way.

## Status

The line-step rows are proposed at every corner with a 3 % target. The low-power rows miss at every corner and
the fast-mode row misses at ff_hot. The fix needs ICG to be held against the supply in the bias, or M10 and
M11 to follow ICG together. A tail boosted with the load would need a first stage whose current at X does not
scale with its tail.