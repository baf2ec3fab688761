# Pass device would not load with many fingers

The MP sizing sweep (ss, -40 C, VIN 1.5 V, X swept, VOUT at 1.195 V) failed to load once MP passed about 1 mm.
ngspice stopped with "could not find a valid modelname" for 240 fingers of 5 um.

Plain ngspice picks the BSIM4 bin from the total width, and the widest pfet_01v8 bin ends at 1.01 mm.
In the kit's own mode (`set ngbehavior=hsa`) the bin is picked per finger, which is what a 5 um finger needs.
signoff writes that line into the run folder's `.spiceinit`, so its runs were never affected.

We now run every block bench with a `.spiceinit` holding `set ngbehavior=hsa` beside the deck, and
`benches/block/pass_tb.sp` says so in its header. Splitting MP into instances under 1 mm was not used, because
it would load a different bin from the one signoff simulates.
