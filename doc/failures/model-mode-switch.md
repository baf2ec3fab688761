# Model: the excursion at the mode change is a third of the transistors'

We ran the model once on the mode change of the modeswitch bench (1 mA, low-power to fast), with the
parameters of the model bench at tt (core extracted). The model moved VOUT by 4.2 mV, against 12.9 mV from
the transistors (`signoff sim` of the modeswitch bench at tt), an error of 67 %.

The model's excursion is only the step between its two settled levels, 1.1963 V in low-power mode and
1.2005 V in fast mode. Every bias current in the model follows the one ramp measured on the core's supply
current, and M10 and M11 take exactly the same current all through it. In the transistors ICG reaches A
through RD10 and M10 but X through M12, the p11 line and M11 (see the note on the p11 line), so while the
currents ramp the two differ by a few uA, and the loop has to absorb that difference.

The model would need the delay of each path measured as a block parameter. We have not added it, and the
comparison is not a row. It is also not in the model bench: the 200 us of the ramp take 164 s of CPU in
Icarus at the model's 20 ps step, which with the 600 us transistor run would take the bench well past its
three minutes a corner.
