# Layout: first cut of the pass cell

The first build of `layout/dunrail_pass.tcl`, checked with Magic's full DRC on its GDS and with
`signoff extract signoff/dunrail_pass.toml dunrail_pass`, failed in five ways:
- 19 latch-up errors (LU.3, p-diffusion more than 15 um from an n-tap) in the middle of the third row. Each
  row was one device of 74 fingers, 35.8 um wide, and only MP's ring tapped its n-well. Each row is now two
  devices of 37 fingers either side of an n-tap column, which is tied to the VIN stripes. This made the
  cell 1.4 um wider.
- 98 mcon spacing errors (mcon.2) and 32 metal1 width errors (met1.1) at the corners of the generated
  guard rings. With the generator's ring vias switched on (viagl and the like), its corner pieces of mcon
  were cut too close in the written GDS. The rings are now generated without them, and the script puts
  mcon and metal1 on each side of a ring, clear of its corners.
- 14 metal1 and 4 metal2 spacing errors where a VIN tie sat in the notch at a ring's corner and where
  MINN's drain wire ran past its via towards the gate's. The ties now start 0.8 um from a corner, and
  wires end flush with their vias.
- 32 metal1 enclosure errors of via1 (via.5a) on the 0.23 um source and drain strips, whose metal1 is
  narrower than the 0.26 um via pad. Every via1 on a strip now has a metal1 pad reaching 0.03 um past it
  at both ends.
- A layout net with one nfet_01v8 source and nothing else. MB1's source pad was 0.4 um wide, so its via2
  area was 0.2 um wide and Magic wrote no cut into it. The pad is now 0.6 um wide, and the script stops
  if that via2 has no cut.

After these fixes `signoff run signoff/dunrail_pass.toml --only drc,lvs` passed both DRC decks and LVS.
