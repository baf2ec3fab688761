# Core start-up bench: the longer window took the run past half an hour

With its window lengthened to 300 us, so that a late start gives a figure, the core start-up bench ran its
six cores with 20 ns steps, 15,000 steps at least. In a whole sign-off run of both configurations (a clean
clone of commit 1f30b54, `CI=true bash .ci/run`, core extracted), the twelve core_startup runs (bias_startup
in both configurations and bias_startup_temp at both temperature ends of every corner) had each taken over
14 minutes of CPU and 30 minutes of wall time without ending, so the run was stopped.

A step limit of 100 ns with the trapezoidal rule had given a false 99.9 us at ss_cold, because the supply
current read through the bench's source rang from one step to the next. The deck now integrates with Gear's
method and a step limit of 200 ns, which does not ring. With the core extracted the bench then gave 3.33 us
at ff_hot and 7.74 us at ss_cold in about three minutes of CPU each, on a machine shared with the stopped
run (`signoff sim signoff/dunrail.toml core_startup --corner ss_cold,ff_hot`, the tree of commit f6efdd5).
