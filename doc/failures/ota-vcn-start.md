# First stage: M9 stayed off after a supply ramp

The first system run at tt never regulated: VOUT sat below ground under the 10 uA load, while the bias ran.
VCN was 0.28 V, so M9 was off and X drifted down on leakage.

VCN then came from a replica fed by a copy (M14) of the p11 line. p11 is fed through M12's cascode, whose gate
is VCN. From a ramp all three started at zero and held each other there. The operating-point runs of the
first-stage bench had found the live state, so the fault showed only in a transient.

A trickle device into VCN cured it first. VCN now takes its current straight from the bias (IREP), which has
its own start-up, so the loop no longer exists.
