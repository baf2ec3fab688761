# First stage: the loop through Cc and M9 had 34 degrees

A double-injection probe was placed both at FB and at X in a first-stage bench with MP, the divider and 100 pF
(tt). At FB every load gave 50 to 86 degrees. At X, where the loop VOUT, Cc, A, M9, X, MP is cut as well, the
margin was 34 degrees at 1 mA in low-power mode (23 MHz) and 35 degrees at 10 mA in fast mode (108 MHz).

That loop's damping is sqrt(gm9 C1 CL / gm2) / (2 Cc), which is about 0.2 to 0.3 with the first budget
(I_cg 10 and 60 uA, Cc 4 pF).

We doubled I_cg to 20 and 120 uA (reference legs doubled too, so the mirror ratio stays 1:4), and took Cc to
3 pF. The same probes then gave 53 degrees at X (low-power, 1 mA) and 51 degrees (fast, 10 mA). The stability
bench now probes at both points and reports the lower margin.
