Dunrail macro supply rejection testbench
.include psrr.inc

* The drawn macro, routes and the output capacitor's load on the core included
xdut vin 0 vout ref en mode dunrail
.end
