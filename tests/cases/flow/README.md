The cases of tests/test_flow.py, cut from flow bench runs and edited by hand.

- `sta_slow.log`, `sta_fast.log`: OpenSTA logs of flow/timing.tcl at the slow
  and fast Liberty sets of a clean run, with the unannotated drivers cut to
  three and one hold path kept.
- `power_typical.log`: the typical set's power log of the same run, its
  drivers cut to one.
- `route_clean.json`, `drc_clean.rpt`: the detailed router's metrics (the
  violation counts only) and its empty DRC report of the same run.
- `route_dirty.json`, `drc_dirty.rpt`: the same of a run with the fault
  tests/faults/flow_route_cut_short.patch, 20 violations.
- `run_times.txt`, `libraries.txt`: what flow/run.sh printed and listed.
- Every other file is one of these with a line changed, removed or repeated:
  a negative hold slack, a report in ns, a garbled or missing figure, a loaded
  net without parasitics, a check_setup warning, a different period.
