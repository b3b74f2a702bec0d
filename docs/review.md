# Lawmote review table

One line for each finding of the design review of the plan (R1–R12), with the test or run that shows it and its result. "Sign-off run" is `signoff run signoff/lawmote.toml` on 2026-12-25, on the schematic; its figures are in the README's table.

| id | finding | test or run that shows it | result |
|---|---|---|---|
| R1 | VREF level needs the stacked short-segment unit | rows vref_typ and vref_corners (settle bench, every corner and temperature); the model's extraction of the unit is not built yet | vref_typ 0.579 V at tt, vref_corners 0.513–0.644 V, drift 43–127 ppm/°C: met on the schematic. The unit's own flat point lies below 0.55 V; the buffer's threshold-difference input pair adds 43 mV (docs/design-notes.md, "VREF level against drift") |
| R2 | the start-up figure must never be negative | `tests/test_measure.py::test_settled_at_the_edge_gives_zero` (already in band at the edge gives 0) | passes; the startup row gives 0 µs at every corner on the healthy circuit |
| R3 | the buffer's loop must be openable | `lawmote_buf` has the port VFB, `lawmote` ties it to VREF; bench `stability` opens it with VLOOP in series | phase_margin 84.7–85.9° at tt, ss, ff: met |
| R4 | power-down polarity | every PMOS pull-up takes ENI, every NMOS pull-down ENB (netlists); settle bench prints idd_off_na before the first edge | iddq_off 11.5 nA at ff, 85 °C (stretch ≤ 20): met; VREF ≤ 7 µV while off and 0.45 µs into the drop-out at every point (settle.raw of the sign-off run) |
| R5 | one meaning of ibias_na, and the trim decode at the pin | every bench prints ibias_na as the current into VIB; bench `trim` steps codes 0–7 and prints the smallest and largest step; project row trim_step ≥ 3 nA | steps 5.5–6.2 nA at every corner, monotonic: met |
| R6 | a DC or AC sweep in the zero-current state must fail | project rows drift_alive, line_alive, stability_alive (ibias_min_na ≥ 29 nA) | 43.7–47.2 nA: met. The first full run caught ss landing in the zero state (−0.0004 nA), fixed with the start-up's arming capacitor |
| R7 | a dead core must not pass the startup row | `tests/test_measure.py::test_dead_or_stuck_output_raises` and `::test_cli_settle_dead_as_span`; project rows startup_vref, startup_ibias, settle_dead; planted fault `tests/faults/startup_sense_polarity.patch` with `fails = "spec:startup"` | the fault is caught at every corner (30 µs, a lower bound, against 10 µs) |
| R8 | re-enable after a short drop-out must start armed | settle bench: second EN edge after a 0.5 µs drop-out; t_reenable_us at every corner and temperature | re-enable settles within 0.01 µs of the cold edge at every point (settle row 1.29–1.72 µs): met |
| R9 | the X-mirror fault must be planted where it is simulated | not built: waits for the model and the drawn lawmote_ref (signoff/pending: fault/mirror_x) | pending |
| R10 | settling budget: I0 ≈ 200 nA, tail ≥ 1.15 µA at ss, 85 °C | settle row at every corner and temperature; idd row | settle ≤ 1.72 µs, idd 2.85 µA at tt: met |
| R11 | mismatch split | vref_sigma row (50 seeds in the sign-off); `make mismatch` runs 300 | 5.0 mV (50 seeds, sign-off run) and 6.45 mV (300 seeds, `make mismatch`, docs/mismatch.md): met |
| R12 | 27 °C must be a drift sweep point | `tests/test_measure.py::test_drift_sweep_checks` (a sweep without 27 °C, or without an end, raises); drift bench in 1 °C steps | passes |
