# Lawmote review table

One line for each finding of the design reviews (R1–R12 of the plan, R13–R18 of the first circuit, R19–R23 of the plan for the drawn block and the model, R24–R29 of the review of the model and the drawn reference and of the plan for the whole IP and the trim; R26–R28 belong to the VREF trim; R30–R36 of the review of the whole IP drawn and of the plan for the chip-flow views and the fast wake; R37–R47 of the review of the VREF trim and the Metal4 supplies and of the plan for the curvature branch and the faster sign-off), with the test or run that shows it and its result. "Sign-off run of the model" is `signoff run signoff/lawmote.toml` on 2026-12-25 with the model bench and the X-mirror fault in it (SIGNOFF PASS; its figures are in the README's table and `docs/datasheet.md`). "Sign-off run" is `signoff run signoff/lawmote.toml` on 2026-12-25 (last in `.ci/run` on a fresh clone of e1a3af5) with lawmote_ref simulated from its extracted layout and the bias bank, buffer and enable buffer from their schematics (the README's table); "drawn-block run" is `signoff run signoff/lawmote_ref.toml` on the same day. Rows R1–R12 first gave their results on the schematic; where the extracted figures differ they are given.

| id | finding | test or run that shows it | result |
|---|---|---|---|
| R1 | VREF level needs the stacked short-segment unit | rows vref_typ and vref_corners (settle bench, every corner and temperature); the model bench's extraction sweeps of the stacked unit as M6, M7 and M9 use it (`lawmote/model.py`) | vref_typ 0.599 V at tt, vref_corners 0.531–0.666 V, drift 41.0 / 55.9 / 109.3 ppm/°C (tt/ss/ff): met on the extracted core (sign-off run). The unit's own flat point lies below 0.55 V; the buffer's threshold-difference input pair adds 64 mV (docs/design-notes.md, "VREF level against drift", "VREF centring") |
| R2 | the start-up figure must never be negative | `tests/test_measure.py::test_settled_at_the_edge_gives_zero` (already in band at the edge gives 0) | passes; the startup row gives 0 µs at every corner on the healthy circuit |
| R3 | the buffer's loop must be openable | `lawmote_buf` has the port VFB, `lawmote` ties it to VREF; bench `stability` opens it with VLOOP in series | phase_margin 84.7–85.9° at tt, ss, ff: met |
| R4 | power-down polarity | every PMOS pull-up takes ENI, every NMOS pull-down ENB (netlists); settle bench prints idd_off_na before the first edge | iddq_off 11.3 nA at ff, 85 °C (stretch ≤ 20): met on the extracted core (sign-off run); VREF ≤ 7 µV while off and 0.45 µs into the drop-out at every point (settle.raw of the first schematic sign-off run; not read again) |
| R5 | one meaning of ibias_na, and the trim decode at the pin | every bench prints ibias_na as the current into VIB; bench `trim` steps codes 0–7 and prints the smallest and largest step; project row trim_step ≥ 3 nA | smallest steps 5.57–6.11 nA at tt, ss, ff (sign-off run, extracted core) and 5.50–6.34 nA at the eight crossings (docs/crossings.md), monotonic: met |
| R6 | a DC or AC sweep in the zero-current state must fail | project rows drift_alive, line_alive, stability_alive (ibias_min_na ≥ 29 nA) | 44.7–48.9 nA on the extracted core: met (sign-off run). The first full run caught ss landing in the zero state (−0.0004 nA), fixed with the start-up's arming capacitor |
| R7 | a dead core must not pass the startup row | `tests/test_measure.py::test_dead_or_stuck_output_raises` and `::test_cli_settle_dead_as_span`; project rows startup_vref, startup_ibias, settle_dead; planted fault `tests/faults/startup_sense_polarity.patch` with `fails = "spec:startup"` | the fault is caught at every corner (30 µs, a lower bound, against 10 µs) |
| R8 | re-enable after a short drop-out must start armed | settle bench: second EN edge after a 0.5 µs drop-out; t_reenable_us at every corner and temperature | settle row (worse edge) 1.36–1.82 µs on the extracted core (sign-off run): met; on the schematic the re-enable edge is at most 0.40 µs slower than the cold edge (tt, 27 °C: 1.41 against 1.01 µs, `signoff sim` settle) |
| R9 | the X-mirror fault must be planted where it is simulated | `tests/faults/mirror_x_short.patch`: M8 one PMOS unit short in `netlist/lawmote_vref.sp` and in the layout script's PMOS array alike, `build = "make layout"`, `fails = "spec:model_vref"` in `signoff/lawmote.toml` | caught by model_vref on the extracted core at every corner: 17.2–18.6 mV against 4 (sign-off run of the model) |
| R10 | settling budget: I0 ≈ 200 nA, tail ≥ 1.15 µA at ss, 85 °C | settle row at every corner and temperature; idd row | settle ≤ 1.82 µs (tt, −20 °C), idd 2.77 µA at tt: met on the extracted core (sign-off run) |
| R11 | mismatch split | vref_sigma row (50 seeds in the sign-off); `make mismatch` runs 300 | 6.82 mV (50 seeds, sign-off run) and 6.58 mV (300 seeds, `make mismatch`, docs/mismatch.md), both on the extracted core: met; the target of 8 mV holds |
| R12 | 27 °C must be a drift sweep point | `tests/test_measure.py::test_drift_sweep_checks` (a sweep without 27 °C, or without an end, raises); drift bench in 1 °C steps | passes |
| R13 | enable overshoot (22 % at tt) from an unbounded start-up injector | settle bench prints overshoot_pct and q_wake_pc (`lawmote/measure.py`; `tests/test_measure.py::test_overshoot_of_a_second_order_step`, `::test_cli_settle_overshoot_and_wake_charge`); project row settle_overshoot; two attempts in docs/design-notes.md ("Enable overshoot") | bounded injector and faster release kept: overshoot 0.2–2.7 % on the schematic, 1.1–6.4 % on the extracted core (worst ff, −20 °C), row at the level met (≤ 7 %); the 5 % aim is missed at ff on the extracted core. settle 1.36–1.82 µs extracted (aim 1.2 µs missed); q_wake_pc 7.8–16.2 pC on the schematic (`signoff sim`), 8.6–16.9 pC on the extracted core (sign-off run) |
| R14 | VR's hot rise at ff, thought a leakage path | design sweeps with each group of off devices removed and with device currents (docs/design-notes.md, "VR's hot rise at ff"); drift bench at ff; drawn-block row vr_drift | only the injector's off current (0.94 nA at ff, 85 °C) is leakage, 0.23 mV of the 2.7 mV rise; stacked injector. The rest is the core's curvature (I0 grows as T^2.48 then T^2.65), which the pair's moderate inversion shapes. The model, with the full charge relation and each device swept as it is used, follows it: at ff, 85 °C it is 1.8 mV below the transistors (row model_vref 1.79 mV at ff, sign-off run of the model). vr_drift 48.3 / 67.2 / 116.6 ppm/°C (tt/ss/ff, drawn-block run, extracted) |
| R15 | the stability deck copied the top cell by hand | `netlist/lawmote_open.sp` holds the whole circuit with VFB as a pin; `lawmote` ties VFB to VREF; `bench/stability.sp` instantiates lawmote_open and opens the loop with VLOOP | phase_margin 84.8–86.1° at tt, ss, ff (sign-off run) on the very netlist the top cell uses |
| R16 | the start-up fault was planted where it is not simulated | `tests/faults/startup_sense_polarity.patch` makes the same slip in `netlist/lawmote_startup.sp` and in `layout/lawmote_ref.py`, `build = "make layout"` | caught by spec:startup on the extracted core (sign-off run: 30 µs, a lower bound, against 10 µs at every corner and temperature) |
| R17 | post scripts ran python3 from PATH ("No module named spicelib" outside make) | post scripts run `tools/python`, which takes the project's `.venv` (or a python3 that has spicelib) and otherwise says to run `make venv` | `signoff sim signoff/lawmote.toml settle --corner tt` by hand after `make test`: runs (2026-12-25) |
| R18 | VREF off the centre of its window (13 mV of margin at ff, −20 °C) | buffer level shift from six 2/0.67 µm segments (docs/design-notes.md, "VREF centring"); rows vref_typ and vref_corners; `make mismatch CORNER=ff` | VREF 0.599 V at tt, 0.531–0.666 V over corners and temperatures, margins 31 and 34 mV (sign-off run, extracted core); 100 seeds at ff, 85 °C: 521.6–552.3 mV (σ 5.7 mV), at ss, −20 °C: 645.6–680.6 mV (σ 6.6 mV), every sample inside 0.50–0.70 V (`make mismatch CORNER=ff|ss`, docs/mismatch.md; the crossing ff_cold, −20 °C, gives 0.531 V nominal, docs/crossings.md) |
| R19 | guesses on inner nets are dropped after extraction with only a warning | drift, line and stability decks guess only on top-cell nets and lawmote_ref's ports and labelled net VGN; ref_drift on its ports and the labelled VGN, xcore/vgc, xcore/vx, xsu/s; every such bench's post runs `lawmote.measure log`, which fails on "non-existent node" (`tests/test_measure.py::test_cli_log_on_ngspice`) | no guess lost (sign-off and drawn-block runs); a deliberately misspelt guess failed the drift run (design check, reverted); alive rows 44.7–48.9 nA |
| R20 | the model's command bench could include the schematic of lawmote_ref and compare the model with it | the model bench (`lawmote/model.py`, `model` in `signoff/lawmote.toml`, `cell` listing lawmote_ref, lawmote_bias, lawmote_buf, lawmote_en) writes its decks itself: the extraction deck includes only `$SIGNOFF_HEADER`, the circuit deck only `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `netlist/lawmote_open.sp` and `netlist/lawmote.sp`, with guesses only on VGP, VR and VREF (`tests/test_model.py::test_the_circuit_deck_includes_only_the_header_the_cells_and_the_levels_above`); it fails on a guess at a missing node; it prints ibias_min_na, held by the project row model_alive | model_vref 0.59 / 1.11 / 1.79 mV at tt / ss / ff and model_alive 44.7–47.6 nA, on the extracted core (sign-off run of the model); the X fault is caught by the ratio (R21), with model_alive's IBIAS still running (41 nA in a scratch run of the fault at tt) |
| R21 | an X-mirror fault in the layout alone would fail LVS and lose inner names | the slip is made in `netlist/lawmote_vref.sp` (m=5 → 4) and in the layout script's array (one X unit fewer) alike; `signoff run signoff/lawmote_ref.toml --only drc,lvs` on a patched copy | DRC and LVS pass on the patched copy (area unchanged, 1874.6 µm²); the fault is caught by spec:model_vref, 17.2–18.6 mV (sign-off run of the model) |
| R22 | dummies not on one rail fail LVS | every dummy in `layout/lawmote_ref.py` has gate and both diffusions on its rail, a contact on every segment of a dummy stack | LVS match (drawn-block run) |
| R23 | CI never draws the layout | `make check` depends on the file target build/gds/lawmote_ref.gds (`make layout`, from the script); the GDS is never committed | `.ci/run` on a fresh clone of e1a3af5 with an empty HOME drew it (70.84 × 26.46 µm) before the sign-off: green in 918 s, lawmote_ref SIGNOFF PASS, lawmote SIGNOFF OPEN with only model_vref open |
| R24 | operating points from ngspice's transient fallback | every DC and AC bench (drift, line, stability, buf_stability, the trim search's sweep, the model's sweep, and `vtrim_tempco`) takes its operating point in two passes, `lawmote/settled.py`: a settle transient of the same deck (EN rising at 1 µs, stopped at 6 µs) writes every node's voltage with `wrnodev`, and the analysis starts Newton from them as `.nodeset` guesses; the command fails a run whose log shows "Transient op started" or a guess on a missing node, as `lawmote.measure log` does for the decks (`tests/test_settled.py`: the guesses from a wrnodev file, a NaN or unread line fails, the deck's cells dropped and levels kept, the header's temperature alone changed, a fake ngspice log with the fallback fails, and two passes on a small circuit reach the same point; `tests/test_measure.py::test_transient_fallback_in_a_log_fails`); the start-up bench starts from every node at 0 V (`uic`), its supply being 0 V at t = 0 | no transient operating point in any run of the sign-off (`.ci/run` on a fresh clone of e09a449: SIGNOFF PASS in every configuration, no note of the fallback); before, with the VREF trim in, the stability bench at ss, −20 °C found no operating point at all after 6.4 minutes, and converges by plain Newton in about 2 s now. Drift 65.4 / 85.9 / 134.1 ppm/°C, line 8.67 / 7.77 / 9.28 mV/V, phase margin 86.1 / 76.7 / 86.9° at tt / ss / ff (the trimmed IP at its mid code). The corner crossings (`crossings/lawmote_crossings.toml`) were not rerun with the trim |
| R25 | inter-block wire loads counted twice, or stale | `tools/wires.py` (`make wires`; `tests/test_wires.py`: known answers, the buffer's joined VFB/VREF, a negative rest taken as 0, missing or garbled netlists fail) writes `build/wires/lawmote_wires.sp`, each inter-block net's capacitance in the assembled top's extraction less the four leaves' own; `make check`, `bench`, `mismatch`, `crossings`, `model` and `datasheet` depend on it, and it on every GDS; only the models configuration's decks (settle, drift, line, mismatch, stability, startup, trim, noise, the model's circuit deck) attach it; `bench/ip_settle.sp` adds none | VGP: top 59.8 fF, leaves 47.9 fF (lawmote_ref's inner VGP wiring among them), wiring 11.9 fF; VR 15.6, ENI 17.3, ENB 18.6, VBN 20.3, VREF 2.4 fF (`make wires`, 2026-12-25). The models run beside the whole IP extracted as one: settle 1.82 against 1.84 µs at tt, −20 °C and 1.85 against 1.86 µs at ff, −20 °C; overshoot 4.41 against 4.40 % at ff, −20 °C (`signoff run signoff/lawmote.toml` and `signoff/lawmote_ip.toml`, 2026-12-25) |
| R29 | make targets named only lawmote_ref.gds | every leaf GDS is a file target on its script and `layout/lawmote_draw.py`; the top's GDS and LEF on `layout/lawmote.py`, the helpers and the four leaves' GDS; the wire loads on every GDS; every simulating target on the wire loads; `make check` prints each configuration's time | `make bench` on a fresh clone (2026-12-25): the venv, the four leaves, the top, its LEF, the extractions and the wire loads built, then the settle bench at tt: 1 min 46 s, every row met |
| R26 | the trim cannot land before it is drawn | the trim's schematic (`netlist/lawmote_buf.sp`, stacks from `lawmote/vtrim.py`), the buffer's and the top's scripts (VTRIM4..VTRIM0 pins in the LEF) and every bench at the mid code land in one change; a first integration (commit 90fbdc4) was taken back out while DC operating points at ss failed, and came back with the fixes of R24 and the buffer's tree leakage | `.ci/run` on a fresh clone of e09a449: SIGNOFF PASS for lawmote (every row, the trim's rows and the trim fault vtrim_bits_exchanged caught by vtrim_order), lawmote_ip, lawmote_buf, lawmote_bias, lawmote_en and lawmote_ref (DRC, LVS, lef) |
| R27 | a ratio trim of matched MOS devices breaks the drift | every trim stack has W/L = 0.50 within 0.8 % and differs only in segment length (`tests/test_vtrim.py::test_every_stack_has_the_same_ratio`); no DC load on the OTA's output (the pass trees drive gates only); the drift at every code (`make vtrim-tempco`, docs/design-notes.md) and at the code the search picks (rows trim_drift, trim_drift_samples) | every code at tt holds the drift row: 50.1–65.4 ppm/°C over codes 0–15, 91.4–94.2 over 16–23 and 136.7–139.1 over 24–31 (each coarse stack adds 30–45 ppm/°C: not flat for the shortest segments); at the picked codes 65.4 / 69.5 / 200.1 ppm/°C at tt / ss / ff and 34.7–146.9 over the 20 tt samples (sign-off run), all ≤ 250; `make vtrim-tempco` at ss and ff not run |
| R28 | trim range against step | bench `vtrim` (every code at 27 °C) with the rows vtrim_order, vtrim_step, vtrim_reach_down and vtrim_reach_up; the search's rows trim_err27 and trim_errt at each corner and over 20 fixed-seed samples at tt | steps 6.13–7.10 mV (tt), 4.16–7.33 mV (ss), 5.80–8.86 mV (ff), in order and at most 10 mV; reach −98.5 / +106.3, −102.6 / +101.6, −92.6 / +103.9 mV from the mid code; trimmed err27 2.44 / 2.34 / 1.27 mV and errt 5.98 / 3.10 / 7.59 mV at tt / ss / ff; over the 20 tt samples err27 ≤ 3.77 mV (σ 1.20) and errt ≤ 6.65 mV (σ 1.69), codes 13–18 (sign-off run): met. The 100-sample searches at ss and ff were not run |
| R30 | CI fails at random when two KLayout runs load the kit's PCells at once | every KLayout recipe in the Makefile runs with a temp folder of its own, made and removed by the recipe (`KLAYOUT_RUN`, `KLAYOUT_END`); so do the sign-off's fault builds, which call those recipes | `make -j4 layout` in a clean clone of 444a024, six times: 6 of 6 passed; the four leaf scripts started together with one shared temp folder, six times: 4 of 6 rounds failed (6 of 24 runs, "PCell not found"); three fresh-clone `.ci/run` runs in a row with an empty HOME, each SIGNOFF PASS in all six configurations: 30c8581 in 3072 s (the corner crossings and a mismatch run beside it), 1888411 in 2551 s, and the commit that records these two (its time in the closing record of this change) |
| R31 | no chip flow can power Lawmote (supplies on Metal2 stubs under an obstruction of every layer) | `layout/lawmote.py` draws VDD and VSS as upright Metal4 straps, 2.8 µm wide, across the whole block (VDD at x 2.95 and 89.63 µm, VSS at 40.43 and 99.44 µm), each dropped by via stacks onto the channel's rails and the leaves' own, and a VSS plate over lawmote_ref and the VR and VGP wiring; the LEF gives VDD and VSS one PORT a strap (`USE POWER`, `USE GROUND`), VREF and IBIAS `USE ANALOG`, each input's `ANTENNAGATEAREA` from the gates it drives in the schematic (`layout/lawmote_netlist.py`, `tests/test_gate_area.py`), OBS on Metal1 to Metal4 only with the straps left clear; `make wires` takes the top's share on every leaf net (`tests/test_wires.py`); the planted fault `lawmote_top_vdd_strap_unstacked` (one VDD strap without its stacks, `fails = "lvs"`) | `signoff run signoff/lawmote_ip.toml`: the lef check (size, pins, every metal under a PIN or OBS), DRC and LVS pass, and LVS catches the strap fault ("the port VDD is open"); every row with the Metal4 in, first fresh-clone `.ci/run` of 30c8581 (SIGNOFF PASS in all six configurations): ip_settle worst 2.339 µs at ss, −20 °C (2.343 before the straps), settle 2.343 µs (2.351), settle_overshoot 2.98 % at ff, 27 °C (2.53), phase_margin 76.65° (76.69), iddq_off 13.21 nA (13.21); ip_settle at tt, −20 °C 2.03 µs (1.76: the re-enable overshoot now crosses the 1 % band, docs/design-notes.md); the kit's antenna deck (`run_drc.py --antenna_only`, one thread) on the assembled top: no violation; the kit's OpenROAD flow placing and powering the block is not run here (the chip-flow views, R33, come next) |
| R32 | the start-up's arming MIM reaches Metal5 and TopMetal1 | CS is an sg13_lv PMOS of nine 4/0.13 µm fingers, gate on S, diffusions and its own n-well on VSS, in `netlist/lawmote_startup.sp` and `layout/lawmote_ref.py` alike; lawmote_ref draws nothing above Metal3; its capacitance against S's voltage is read by `bench/startup_cap.sp` (26.3–28.1 fF at S = 0, 25.7–27.2 fF at 0.6 V, tt/ss/ff and −20–85 °C, extracted form; the MIM 25.9 fF) | shapes on Via4, Metal5, TopVia1, TopMetal1 and above in the top's GDS: 0 (KLayout count of `build/gds/lawmote.gds`); the lef check's cover item passes with OBS on Metal1 to Metal4 only; `signoff run signoff/lawmote_ref.toml` SIGNOFF PASS (vr_drift 48.32 / 67.16 / 116.60 ppm/°C at tt / ss / ff, unchanged); in the first fresh-clone `.ci/run` of 30c8581 the startup row reads 0 µs at tt, ss and ff, −20 and 85 °C, and the sign-off's fault check catches startup_sense_polarity (30 µs); the highest S/VDD before the injector fires in the supply ramp is 0.099–0.166 (0.102–0.174 with the MIM; scratch probes of the startup runs); the flow bench's count of Lawmote's shapes above Metal4 is not built yet (chip-flow views) |
| R33 | the stock flow buffers the analog outputs | open: the chip-flow views and bench are not built | no test or run yet |
| R34 | no row catches a fast-wake boost that never ends | open: the fast wake is not built | no test or run yet |
| R35 | the charge aim binds where the settling aim does not | open: the fast wake is not built | no test or run yet |
| R36 | the model's wake figures would show the fast mode as worse | open: the fast wake is not built | no test or run yet |
| R37 | the specification is not built (the curvature-correction branch) | open: architecture step 7, not built | no test or run yet |
| R38 | CI over its aim of 30 minutes | open: architecture step 7, not built | no test or run yet |
| R39 | the trim adds drift where it trims most (200 ppm/°C at ff's code 24) | open: architecture step 7, not built | no test or run yet |
| R40 | the top is half empty | open: architecture, "Beyond"; not built | no test or run yet |
| R47 | the trim's pass trees cap VREF at low supply and cold | open (architecture step 7): the README's and datasheet's VTRIM text names the codes failing at ss, 1.08 V, −20 °C | no bench or row yet |
| R41 | the settling margin halved with the trim | open: architecture step 9 (fast wake), not built | no test or run yet |
| R42 | the plan turned the ff knob the wrong way | open: architecture step 7, not built | no test or run yet |
| R43 | tightened sampled rows that no branch can meet | open: architecture step 7, not built | no test or run yet |
| R44 | a planted branch fault that moves no row | open: architecture step 7, not built | no test or run yet |
| R45 | a σ budget inside the noise | open: architecture step 7, not built | no test or run yet |
| R46 | the faster sign-off as written falls short | open: architecture step 7, not built | no test or run yet |
