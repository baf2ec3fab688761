Dunrail macro load step testbench
.include loadstep.inc

* The drawn macro, routes included
xdut vin 0 vout ref en mode dunrail
.end
