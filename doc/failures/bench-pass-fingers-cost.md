# Whole-regulator benches: MP's fingers took two and a half times as long

Magic extracts every finger of a drawn MOS as a device of its own, so the drawn pass cell gives 389
devices, 370 of them MP's fingers of 5 um. Before the pass cell was drawn, we gave MP the same 370 separate
fingers in a copy of the schematic netlist and ran the load step at tt with the core extracted and the other
leaves from their schematics (`signoff sim signoff/dunrail.toml loadstep --corner tt -j 1`, the tree of
commit d195bc7). The three runs took 257 s of CPU against 104 s with MP as one device of nf 370. The benches
of `signoff/dunrail.toml` took 6,518 s of CPU in the last whole run, so every bench slowed as much would
have taken CI far past its time.

The fingers share every net, because the extraction holds capacitance only, so ngspice evaluates one
device 370 times for nothing. `make layout` now also writes `build/merged/dunrail_pass.spice`, Magic's
extraction of the drawn pass cell with `ext2spice merge conservative`, which joins parallel devices of equal
size into one instance with M (MP as 370 fingers in one line, MB2 as 13). `signoff/dunrail.toml` names it as
the pass cell's `extracted` netlist, and signoff matches it against the schematic before any bench runs it.
The same load step then took 101 s, with 69.0 mV of undershoot against 65.0 mV with the pass cell
schematic (every leaf extracted, the tree of commit 6a9ab69).

The merged devices take one mismatch draw each, with the area of one finger, so MP's and MB2's mismatch is
larger in the mismatch rows of `signoff/dunrail.toml` than in the schematic. MP sits inside the loop and
MB2 only sets the bleed, and the pass cell's own configuration, `signoff/dunrail_pass.toml`, runs Magic's
extraction finger by finger.
