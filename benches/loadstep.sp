Dunrail load step testbench
.include ../spice/dunrail.spice
.include loadstep.inc

xdut vin 0 vout ref en mode dunrail_routed
.end
