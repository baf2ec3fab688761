# Bias: start-up pull-up left on while running

The block bench at tt gave output currents 10 % high and 1 uA of extra supply current. The kick node sat at 0.97 V with the reference running.

The start-up sense inverter had a single pull-up (pfet_01v8_lvt W 0.42, L 20, gate at ENB) that passed about 1 uA, as much as the sense device could sink. kick stayed high enough to keep the injector MS6 partly on, and it fed current into ng.

The pull-up is now three L 20 devices in series, gated by ng so that their drive falls once the reference runs, behind a switch gated by ENB. kick now sits within a few mV of VSS while running, and the resistor units were lengthened from 20 to 22 um to bring the reference back to 1 uA at tt.
