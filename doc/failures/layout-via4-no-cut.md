# Layout: via4 written without a cut

The first `make layout` of the output capacitor (2026-12-26) ended its GDS output with "72 problems
occurred", one for each via4 between the VOUT straps on metal4 and the metal5 bar. Without those cuts the
straps would have been open from the VOUT port.

The shared `via` procedure drew a via4 as a 0.8 um square, which is the cut itself. Magic's via4 layer is
the cut with its 0.19 um metal4 border, and Magic places the 0.8 um cuts 0.19 um inside it, so a 0.8 um
square holds none. The procedure now draws a via4 as a 1.18 um square, and the same build writes every cut.
`signoff run signoff/dunrail_cout.toml --only drc,lvs` then passed both decks and matched 55 devices. No
other drawn block used via4 before this.
