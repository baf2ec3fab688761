# Scratch files go to a folder of this run, never into the work tree.
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] dunrail-tests-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
