Dunrail supply rejection testbench
.include ../spice/dunrail.spice
.include psrr.inc

xdut vin 0 vout ref en mode dunrail_routed
.end
