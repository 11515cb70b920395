# Flow bench: run at every corner at once, five flows in one folder

- Symptom: in the run of commit 10bb151 (.ci/run on a clean clone, 2026-12-21, stopped by hand) signoff
  started the flow bench five times at once, one a corner, although the bench says no_corners; the five
  flows wrote the same build/flow folder and broke each other (`mv: cannot stat .../2_4_floorplan_pdn.tmp.log`).
- Cause: the project's own row reset_netlist (flow.reset_netlist_failures) named no corner, so signoff ran
  its bench at every corner of the configuration; the locked flow rows name `corners = ["tt"]`.
- Fix: reset_netlist names `corners = ["tt"]` with its reason (signoff/plarx.toml).
- Shown fixed: the flow bench ran once in the CI run named in the README.
