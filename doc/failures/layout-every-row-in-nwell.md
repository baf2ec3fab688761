# Layout: every row drawn in an n-well

The first build of the shorter layout script (2026-12-25) drew an n-well and an n-tap ring round every
row, the NMOS rows included. `signoff extract signoff/dunrail_core.toml dunrail_core` then reported VIN
shorted to VSS, X, ENB, FAST and FASTB.

The loop over a row's devices read each unit's kind into the same variable that held the row's well,
so the last device's kind (never "n") chose the ring. The row's well now has its own name, and the same
extraction matches with 277 devices and 12 ports.

Note that Magic's extraction of the hierarchical GDS kept VIN and VSS apart. Only the flattened GDS,
which signoff extracts, showed the short, so LVS is checked through signoff alone.
