Dunrail output capacitor testbench

* VOUT at 1.2 V with a small AC drive into the cell's ports, so the wiring's capacitance counts
vout vout 0 dc 1.2 ac 1
xcout vout 0 dunrail_cout

.control
ac lin 1 1meg 1meg
let cout_pf = abs(i(vout)) / (2 * pi * 1meg * abs(v(vout))) * 1e12
print cout_pf
.endc

.end
