* Dunrail top: core, pass cell, divider and output capacitor

* dunrail_loop brings both sides of X and FB out so that a bench can break the loop there, and IBLEED and
* ENB so that the wrappers can load them; dunrail closes both loops by giving each pair of ports one net.
* Both hold the four leaves alone, as drawn.
.subckt dunrail_loop VIN VSS VOUT REF EN MODE XR XF FBR FBF IBLEED ENB
xcore VIN VSS REF FBF XR VOUT EN MODE IBLEED ENB fast fastb dunrail_core
xpass VIN VSS XF VOUT IBLEED ENB dunrail_pass
xdivider VOUT FBR VSS dunrail_divider
xcout VOUT VSS dunrail_cout
.ends

.subckt dunrail VIN VSS VOUT REF EN MODE
xloop VIN VSS VOUT REF EN MODE x x fb fb ibleed enb dunrail_loop
.ends

* ROUTES BETWEEN THE LEAVES
* The benches run these wrappers. Their capacitors stand for the macro's wiring between the leaves, which
* the leaves' own extractions do not hold; LVS compares dunrail, never these.
* Estimates from the floorplan, not extracted.
.subckt dunrail_open VIN VSS VOUT REF EN MODE XR XF FBR FBF
xloop VIN VSS VOUT REF EN MODE XR XF FBR FBF ibleed enb dunrail_loop
croute_x XF VSS 120f
croute_fb FBF VSS 30f
croute_vout VOUT VSS 400f
.ends

.subckt dunrail_routed VIN VSS VOUT REF EN MODE
xopen VIN VSS VOUT REF EN MODE x x fb fb dunrail_open
.ends
