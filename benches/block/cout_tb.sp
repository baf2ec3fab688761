dunrail_cout block bench
* Needs build/netlist/dunrail_cout.spice, netlisted from xschem/dunrail_cout.sch with .subckt and .ends uncommented.
* Only the capacitor corner matters here: run the slow corner with section hh and the fast one with ll.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/dunrail_cout.spice

.param vdd=1.8
.temp 27

* OUTPUT CAPACITOR
* VOUT sits at 1.2 V with a small AC drive. The source has no resistance, so the current is the capacitor's alone.
vout vout 0 dc 1.2 ac 1
xcout vout 0 dunrail_cout

.control
set num_threads=1

* CAPACITANCE AT 1 MHZ
ac lin 1 1meg 1meg
let cout = -imag(i(vout)) / (2 * 3.141592653589793 * 1meg)
print cout
.endc

.end
