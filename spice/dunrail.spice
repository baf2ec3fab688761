* Dunrail top: core, pass cell, divider and output capacitor

* dunrail_loop brings both sides of X and FB out so that a bench can break the loop there;
* dunrail closes both by giving each pair of ports one net.
.subckt dunrail_loop VIN VSS VOUT REF EN MODE XR XF FBR FBF
xcore VIN VSS REF FBF XR VOUT EN MODE ibleed enb fast fastb dunrail_core
xpass VIN VSS XF VOUT ibleed enb dunrail_pass
xdivider VOUT FBR VSS dunrail_divider
xcout VOUT VSS dunrail_cout

* ESTIMATED WIRE LOADS
* Routes between the drawn core and the schematic cells: estimates from the floorplan, not extracted.
cwire_x XF VSS 120f
cwire_fb FBF VSS 30f
cwire_vout VOUT VSS 400f
.ends

.subckt dunrail VIN VSS VOUT REF EN MODE
xloop VIN VSS VOUT REF EN MODE x x fb fb dunrail_loop
.ends
