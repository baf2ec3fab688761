# Layout: DRC errors of the first cuts

Magic's and KLayout's DRC through `signoff run signoff/dunrail_core.toml --only drawn` (2026-12-25) found
three kinds of error while the core was first drawn:
- 72 metal1 spacing errors (met1.2, and 9 of m1.2 in KLayout's deck) where the wires of M9 and the other
  L 0.15 and L 0.5 devices leave at a finger pitch of 0.44 and 0.79 um. The metal1 pad of each via was 0.4 um
  wide, so it came within 0.11 um of the next wire. The pad is now 0.26 um wide and 0.4 um long.
- Two latch-up errors (LU.2, n-diffusion more than 15 um from a p-tap) at the far end of CVCN, once the MIM
  shared its row. The 38 um MIM pushed the row's top ring 18 um above CVCN's 20 um diffusion. The MIM and the
  bias resistors now sit in the bias row, whose transistors are all short enough to be near the bottom ring.
- Six metal3 minimum-area errors (met3.6) at the stacked via2 and via3 where the MIM's metal4 stubs meet their
  metal2 tracks. Each stack now has its own 0.6 um square of metal3.

With these fixes both decks report no error.
