# False shorts from check_drc after extraction

OpenROAD's `drt::check_drc` reported 1400 violations (804 shorts, 340 spacing, 246 minimum area, 10 NS metal) on the sequencer's `6_final.odb` when it ran in the session that had just run `extract_parasitics`, although the detailed router had finished with none. The same database checked in a session of its own, or after `read_liberty` or `check_antennas` alone, gave 0. The cause inside OpenROAD was not traced.

The routing and antenna checks now run in their own OpenROAD session (`flow/layout_checks.tcl`), apart from the timing sessions, which extract parasitics.
