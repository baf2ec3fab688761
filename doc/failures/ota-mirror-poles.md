# First stage: 41 degrees at light load in fast mode

With the mirrors switched at constant current density, the FB probe gave 41 degrees at 0.1 mA in fast mode
(tt, with the 90 uA bleed), against 60 degrees at 10 uA in low-power mode.

At constant density a mirror's pole does not move with the mode, because its gate capacitance grows with its
current. The mirror poles sat near 10 MHz in both modes: ten times the unity gain in low-power mode, but only
twice the 5 MHz of fast mode.

The mirror units were shortened (PMOS loads from 10/2 to 5/1, NMOS sinks from 2/4 to 1/2, same W/L), which
moved those poles up about four times. The same probe then gave 54 degrees.
