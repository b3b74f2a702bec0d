# Lawmote design notes

Each design failure met, its cause and its fix. Figures are from ngspice on the schematic (first-cut transistors) at the corners named; "design sweep" means a scratch deck run while designing (not a committed bench), "sign-off run" means `signoff run signoff/lawmote.toml` or `signoff sim` on the committed benches.

## Departures from the architecture

- **VGN** (core and start-up port) is the weak-inversion pair's gate line (diode M2); the self-cascode's own gate line, VGC, stays inside the core. The start-up's sink needs a weak-inversion line (below, "Start-up sense sink too strong").
- **MC1**, an NMOS cascode on M1 biased from VGC, and P = 12 instead of 8 ("Line regulation").
- **lawmote_bias** takes VR as an extra port: IBIAS comes from a long NMOS on VR through its own PMOS diode (VGB), not from I0/32 units on VGP ("Bias output spread"). The buffer's bias diode VBN is still fed from VGP.
- **lawmote_buf** is a five-transistor OTA whose input devices are self-cascoded, and whose input pair differs in segment length, so that it adds a threshold difference (64 mV at tt) ("VREF level against drift"). VR is then 0.535 V at tt, not 0.6 V; VREF is 0.579 V.
- **X = 5/8, Y = 1/2**, not X ≈ 2: IC9 is set for VR's flat point.
- **CS**, the start-up's arming capacitor, arms it during a supply ramp ("Start-up during the supply ramp"): a 25 fF cap_cmim (50 fF until "Enable overshoot"), now an sg13_lv PMOS of nine 4/0.13 µm fingers with its gate on S and its diffusions and own n-well on VSS, not the gate-on-S NMOS that the architecture's review expected, which inverts above 0.2 V and leaks 12.5 nA of gate current at ff, 85 °C ("Supplies a chip can reach"). The design uses no cap_cmim any more.
- **Two sense units** in the start-up (I0/4 against the sink's I0/32) and a bounded injector ("Enable overshoot").
- **Pin wire loads**: the kit's cparasitic on EN and the TRIM pins too (10 fF each), besides the inter-block nets.
- **lawmote_open**, a hierarchy cell with the whole circuit and VFB as a pin: the top cell ties VFB to VREF and the stability bench opens it, so both judge one netlist (review R15).
- **lawmote_ref drawn** 70.8 × 26.5 µm (1875 µm²), wider and lower than the planned 60 × 60 µm: the P pair's 15 units of 8/4 µm in one row set the width (section "Layout").

## VREF level against drift

- **What failed.** The architecture expected a short-segment stacked unit to put the compensated VREF near 0.6 V. Design sweeps of the whole core (tt, then ss and ff) over segment lengths 0.13–1 µm and widths 0.15–1 µm put the first-order flat point (zero end-to-end slope over −20..85 °C) at 0.485 V (1 µm and 0.3 µm segments) to 0.53–0.545 V (0.13–0.15 µm segments) at tt, and about 60 mV lower at ff. A PMOS stack (flipped core) flattens near 0.51–0.535 V, no higher.
- **Cause.** A first-order compensated VREF extrapolates to the unit's threshold at 0 K, VT0(T0) + |dVT0/dT|·T0, whatever the PTAT terms: here about 0.54 V at tt. vref_typ asks ≥ 0.55 V at tt and vref_corners ≥ 0.50 V at ff, −20 °C, so with one threshold VR must sit above the flat point, at a positive slope of roughly 8–10 ppm/°C per mV, and drift at ff and vref_corners at ff could not both hold (attempts 1 and 2 below).
- **Fix.** A second threshold term, in the buffer: its inverting input's lower device is four 2/1 µm segments in series, its non-inverting one a single 2/4 µm device, same W/L and area. The 1 µm segments' threshold lies 43 mV higher at tt (52 at ss, 35 at ff) and moves only −16 µV/°C (design sweep of VGS at 0.77 µA, −20..85 °C), so VREF = VR + 43 mV. VR now runs at the flat point (X/Y = 5/4): drift 43 (tt) to 127 (ff) ppm/°C, VREF 0.579 V at tt and 0.513–0.644 V over the corners (sign-off run, attempt 3).

## Bias output spread over temperature

- **What failed.** IBIAS as I0/32 mirror units (the architecture's plan) spread from 30.9 nA (ss, −20 °C) to 87 nA (ff, 85 °C), against 29–75 nA and ±35 % of tt (design sweep of the settle bench at seven corner/temperature points).
- **Cause.** I0 = Q·IS of the short-segment unit rises about 1.4 %/°C in this kit (IS ∝ T^1.4: the short-channel mobility barely falls with heat), not the T^−0.42 of the long-channel card.
- **Fix.** IBIAS comes from MB, a stack of 0.35/4 µm segments in series with the gate on VR, into a PMOS diode (16 units) whose 4 + trim units deliver the output. VR tracks the NMOS threshold over the corners and a 4 µm segment at VGS = VR sits near its zero-temperature-coefficient point: 43.7–49.1 nA over all corners and temperatures with 19 segments and VR at 0.563 V; 44.7–50.8 nA with 16 segments once VR moved to 0.535 V (sign-off runs). The buffer's tail stays on the core (VGP), where it is largest hot.

## Line regulation 89 mV/V

- **What failed.** VREF moved 21 mV over VDD 1.08–1.32 V at tt (line bench, first cut).
- **Cause.** M1's drain was VGP (VDD − 0.34 V) while M2's was VGN (0.18 V): DIBL in M1 moved VX = Ut·ln P by 5 % over the range, and I0 ∝ VX².
- **Fix.** MC1 cascodes M1 from the self-cascode's gate line VGC, so both pair drains sit low and fixed; P raised from 8 to 12 to restore VX (the drain-induced part of VX was gone). VR now moves 1.6 mV over the range; line_reg 8.5–10.5 mV/V with the buffer (sign-off run).

## Start-up sense sink too strong

- **What failed.** A sink on the self-cascode's gate line (0.59 V, strong inversion) drew 0.25–1 µA in a 10–40 µm long NMOS (design sweep), far above the sense current.
- **Fix.** The core's port VGN is the weak-inversion pair's gate line (≈0.15–0.18 V); the sink is a 0.5/8 µm NMOS on it (I0/32 against the sense PMOS's I0/8).

## Start-up during the supply ramp at ss, −20 °C

- **What failed.** With EN tied high during a 100 µs VDD ramp, the core started 14 µs after the ramp's end (startup row 16.3 µs, sign-off run).
- **Cause.** With no ENB reset, the sense node S floated and coupled up with VDD through the sense PMOS's drain junction and the inverter's PMOS gate, so the injector stayed off until leakage let S fall.
- **Fix.** CS, a 50 fF MIM from S to VSS (later 25 fF, and now a MOS capacitor: "Supplies a chip can reach"), holds S low while the supply rises: startup 0 µs at every corner and temperature (sign-off run).

## Settling tail from the pair's gate load

- **What failed.** With M1/M2 at 8/4 µm (P = 8) the first transient settled in 1.97 µs at tt, with a slow tail after an overshoot.
- **Cause.** 288 µm² of gate on VGN, charged by M2's weak-inversion gm.
- **Fix.** 4/2 µm gave 1.56 µs; after P = 12 and the cascode, 8/4 µm was taken back for VX matching (pair mismatch 2.1 mV of VREF instead of about 4), at 1.70 µs worst settle (sign-off run).

## VREF mismatch 11–12 mV

- **What failed.** vref_sigma 11.96 mV (50 seeds) against 12 (target 8).
- **Cause.** Design sweep with the kit's per-instance mismatch switched off group by group (30 seeds each): the stacked units (M6, M7, M9) gave 8.6 mV, the PMOS mirrors 3.3, the pair 2.1, the buffer 1.8. Each 0.5/0.15 µm segment draws 14 mV of VT and 2 nm of length.
- **Fix.** The unit became 28 segments of 1/0.15 µm (four times the area, same W/L): 6.0 mV (sign-off run, 50 seeds); with the present buffer 5.0 mV (50 seeds) and 6.45 mV (300 seeds, docs/mismatch.md).

## Power-down current 44.7 nA at ff, 85 °C

- **What failed.** iddq_off (stretch, ≤ 20 nA) was 44.7 nA (sign-off run).
- **Cause.** Measured per block (design sweep): an inverted thin-oxide NMOS gate tunnels about 3.8 nA/µm² at 1.32 V, 85 °C, and every ENB pull-down gate is inverted while disabled; an off lv NMOS leaks about 6 nA whatever its length from 0.3 to 1 µm (the long device has the low threshold in this kit), but only 0.5 nA at 0.15/0.13 µm; the start-up's ENI switch leaked 7 nA from the VGP pull-up.
- **Fix.** Every power-down NMOS, the enable and trim inverters' NMOS and the start-up's switches are 0.15/0.13 µm (0.5/0.13 µm for the injector's switch), in stacked pairs: 11.4 nA (sign-off run).

## Output buffer

- **Plain five-transistor OTA, line 23–30 mV/V.** The kit's lv NMOS has an Early voltage of 1–4 V even at L = 10 µm, and the input device on the diode side follows VDD. Fix: each input device is a self-cascode (a 2/4 µm lower device under a 32/4 µm upper one on the same gate): 3.0–4.7 mV/V in the buffer's own harness.
- **Tail m = 16 drew 1.64 µA at tt** (its VDS exceeds the diode's, DIBL adds 3 %): m = 15, 1.54 µA.
- **Upper input device at W/L 16–24 left saturation at ff, 85 °C, VR = 0.5 V**: W/L 8 with L = 4 µm.
- **A 16/8 µm PMOS mirror slowed settling** (1.7 pF on the mirror node): 8/4 µm kept.
- **Off current through the mirror**: an ENI pull-up on the mirror gate halved the buffer's share (11.6 to 6.3 nA at ff, 85 °C).

## Bench and measurement

- **Trim bench stopped at sf, 27 °C** ("timestep too small" on node en at 0.57 µs, corner crossing run): the 1 ns edges of EN and the TRIM pins with a 10 ns print step. Fix: `tran 2n 28u`; the trim bench then runs at sf (step_min_na 6.03 nA, `signoff sim crossings/lawmote_crossings.toml trim --corner sf`).

- **Runs stopped with "timestep too small" at the EN edge** (node "en"): 2 of 50 mismatch samples with a 5 ns step, later the trim bench at tt. Cause: EN (and the TRIM pins) had only the 1 kohm source and a few fF of small gates, a node with a 1 ps time constant. Fix: the 1 ns step in the mismatch deck, and the pins' own wires as the kit's cparasitic (10 fF on EN and on each TRIM pin, in the top cell, like the other inter-block nets).
- **The planted start-up fault gave no figure, so it caught nothing.** A dead core makes the settling finder raise (final value outside the window), which the sign-off counts as a run that could not measure, not as a failed row. Fix: the benches' post scripts pass `--dead-as-span`, so a dead edge reports its segment's length (a lower bound, 13.5–30 µs, above every limit) and counts in `dead_edges`; the library function still raises. The fault is now caught by spec:startup at every corner.
- **DC operating points need ngspice's fallbacks** (the sign-off's note, then a failed run once the VREF trim was in). The drift, line and stability decks' operating points did not converge by plain Newton iteration from the few nodesets given; ngspice reached them by gmin or source stepping or, at ss, −20 °C, its transient fallback, and with the trim's pass trees every kind of stepping failed there (section "VREF trim"). Cause: Newton from guesses on a few named nets cannot place the hundreds of inner nodes between off devices (stacked power-down pairs, the stacks' segments, the pass trees), which see 1e-14 S or less. Fix (review R24): every DC and AC bench takes its operating point in two passes (`lawmote/settled.py`, the benches' command): a settle transient of the same deck, EN rising at 1 µs, stopped at 6 µs, whose every node voltage ngspice's `wrnodev` writes; then the deck's own analysis with those voltages as `.nodeset` guesses, which ngspice releases before Newton finishes on the circuit alone. The stability deck at ss, −20 °C (trimmed IP, extracted) then converges by plain Newton in about 2 s, where it had spent 6.4 minutes failing. Both passes read the sign-off's one header and netlist, so a mismatch sample is the same part in both. Two stimulus details failed first: a 20 ns step with EN rising over 0.1 µs, and a 10 ns step with EN rising over 1 µs, each stopped with "timestep too small" on node en at some corner (stability tt; drift, line and the model at ff; 8 of 20 trim samples at tt); the settle bench's own stimulus (a 1 ns edge, a 2 ns step) runs at every corner. The line bench's first sweep point at 1.08 V fell back to the transient operating point at ff when the guesses came from 1.32 V: the settle pass now runs at the sweep's first supply (`--settle-alter "vdd dc=1.08"`), and the drift, trim and model sweeps settle at their first temperature, −20 °C. The project rows drift_alive, line_alive and stability_alive (IBIAS ≥ 29 nA over each sweep) still show that every operating point is the running one.
- **CI over 30 minutes with the trim search's samples** (open, `signoff/pending`, ci_time). The search's scan is a 99 µs transient through all 32 codes at a 4 ns step (about 200 s a run, 23 runs a sign-off). Tried, each on scratch copies of the decks: windows of 2 µs instead of 3 (vtrim at ss: code 31 read 20 mV high, VR not yet recovered from the newly selected stack's charge); codes in k-major order with 1 µs windows after a coarse change only (ss: code 31 read 87 mV high); a 20 ns step with 50 ns code edges and 1 pF on EN (stopped with "timestep too small" at tt and ff). The scans' EN edge is 10 ns: with 1 ns one of the 20 tt samples (seed 14) stopped with "timestep too small" 85 ns after it (the same deck with a 10 ns or 100 ns edge, or a 2 ns step, runs).
- **The start-up bench's first operating point at ss, −20 °C came from the transient fallback** (the sign-off's note, with the trim's trees in). At t = 0 the supply ramp is at 0 V, where no device conducts and every node floats. Fix: the run starts from every node at 0 V (`uic`), which is that state.

## Drift attempts

Attempts at lawmote:spec:drift with vref_typ and vref_corners held, each at tt, ss and ff:

1. X/Y = 2 (X = 1, Y = 1/2), unity buffer: drift 296 (tt), 281 (ss), 402 (ff) ppm/°C, ff −20 °C at 0.509 V (design sweep of the drift deck).
2. X/Y = 7/4, unity buffer: 232, 212, 349 ppm/°C, ff −20 °C at 0.501 V (sign-off run). X/Y = 6/4 met drift (149, 151, 232) but put ff at 0.490 V and tt at 0.552 V (design sweep).
3. X/Y = 5/4 with the threshold-difference buffer: 43 (tt), 127 (ff) ppm/°C, every VREF row met (sign-off run). Met.

## Enable overshoot

- **What failed.** On every enable VREF overshot its final value by 22 % at tt (0.71 V against 0.58 V), 24 % at ss and 18 % at ff, with a supply peak of 33–39 µA (design sweep of the first edge with the core's inner nodes). The injector (0.5/8 µm, gate at VDD) sank about 10 µA from VGP and pulled it 0.3 V below its running level in the 80 ns before the sense node released it; every mirror then overcharged its node, and the settle figure was the recovery through VGN.
- **Cause.** The release comes from S, which the sense units charge against the sink; both scale with the mirror current that the injector itself forces, so the release time is set by S's capacitance and the sense current, while the injected charge grows with the injector's strength.
- **Attempt 1 (kept).** A bounded injector, 0.3/16 µm (about 1.5 µA), and a faster release: two sense units instead of one (I0/4 against I0/32, 8:1 when running) into an arming capacitor of 25 fF instead of 50. Design sweep at tt 27 °C over injector 0.5/8, 0.3/16, 0.15/32 µm, CS 50 and 25 fF and one or two sense units: overshoot 0.9 % and settle 0.98 µs at that point, against 22 % and 1.52 µs. Sign-off sims (`signoff sim signoff/lawmote.toml settle --corner tt|ss|ff`, schematic): overshoot_pct 0.24–2.74 % (worst ff, 27 °C), settle 0.94–1.77 µs (worst ss, −20 °C), q_wake_pc 7.8–16.2 pC. The supply-ramp start-up still starts before the ramp ends at tt, ss and ff, −20 and 85 °C (design sweep of the startup deck), so 25 fF still arms S.
- **Attempt 2 (not kept).** The settle aim of 1.2 µs is missed at ss and ff, −20 °C, where VR climbs slowly into the buffer's 128 µm² upper input gate. Shorter upper input devices (16/2 µm or 8/1 µm at the same W/L, a quarter or an eighth of the gate) with attempt 1's start-up: settle 1.36 µs at tt (no faster) and overshoot up to 8.6 % at ff, −20 °C, since VR then follows VGP's dip (design sweep). Not kept.
- **On the extracted core.** With lawmote_ref simulated from its layout (`signoff run signoff/lawmote.toml`, 2026-12-25), overshoot_pct is 1.1–3.2 % at tt and ss but 4.3–6.4 % at ff (worst −20 °C), and settle 1.36–1.82 µs (worst tt, −20 °C; 1.61 µs at tt, 27 °C against 1.01 µs on the schematic); q_wake_pc 8.6–16.9 pC (ss −20 °C to ff 85 °C; the settle runs of `.ci/run` on a fresh clone of e1a3af5). Cause: the extraction's wiring, about 85 fF on VGN (its track and the pair's poly line run the 70 µm of the block) and 45 fF on VGP, against the 3 and 8 fF estimated before; the slow gate lines lag the injector's release further.
- **Row, while only lawmote_ref was drawn.** settle_overshoot, overshoot_pct ≤ 7 % at every corner and −20, 27, 85 °C (a project row in `signoff/lawmote.toml`), at the level met then; the aim of 5 % was met on the schematic only (2.7 %) and missed on the extracted core at ff (6.4 %).
- **With every block drawn.** With the four leaves simulated from their extracted layouts and the wiring between them from the assembled top (`signoff run signoff/lawmote.toml`, 2026-12-25, this design's first run of it), overshoot_pct is 0.56–4.41 % (worst ff, −20 °C) and settle 1.18–1.85 µs (worst ff, −20 °C); the whole IP extracted as one (`signoff run signoff/lawmote_ip.toml`) gives 0.59–4.40 % and 1.30–1.86 µs. Which change lowered it (the extracted buffer, bias bank and enable buffer, or the extracted wiring in place of the estimated loads) was not isolated: no run splits them. The aim of 5 % is met at every corner and temperature, so the row is now the aim, overshoot_pct ≤ 5 %. The settle aim of 1.2 µs is still missed; the specification's settle row (3 µs) is met.

## VR's hot rise at ff

- **Seen.** VR rises 2.7 mV between 60 and 85 °C at ff, 1.4 mV above the straight line of its 40–60 °C slope (design sweep of the drift deck, whole circuit, ff, 1.32 V); at tt the excess is 0.1 mV.
- **Search for a leakage path.** Each group of off devices removed in turn from the same sweep: the core's, the Vref branch's, the bias bank's and the buffer's power-down devices change the 60–85 °C rise by at most 0.04 mV. The start-up's injector, off while the core runs (SB low), leaks 0.94 nA into VGP at 85 °C, a quarter of a per cent of I0: removing it lowers the rise from 2.70 to 2.47 mV (box drift of VR 128.7 to 119.1 ppm/°C).
- **Cause of the rest: curvature, not leakage.** Device currents from the same sweep (`@n...[ids]`): the X mirror holds I(M8)/I(M3) at 0.6355 from 20 to 85 °C, but I0 grows as T^2.48 from 20 to 60 °C and T^2.65 from 60 to 85 °C, faster than the unit's specific current, so IC9 rises hot. The weak-inversion pair shapes it: at 8/4 µm its moderate inversion at hot already bends VX = Ut·ln P down; a pair twice as wide (deeper in weak inversion) doubled the rise (7.1 mV), and 4/4 µm removed the excess (−0.07 mV) but put drift at 237–261 ppm/°C until X/Y is set again and halves the pair's area (VX mismatch up by √2). A model with the full EKV charge relation for the pair and the unit follows this term; one without leakage loses only the injector's part.
- **Fix.** The injector is two 0.3/8 µm in series (same W/L as 0.3/16): the stack leaks less while off; drift of VR at ff 126.1 ppm/°C against 128.7 (design sweep). The pair stays 8/4 µm; the curvature is left to the model.

## VREF centring

- **What failed (margin, not a row).** VREF was 0.579 V at tt, 0.513 V at ff, −20 °C (13 mV above vref_corners' 0.50 V) and at most 0.644 V at ss (56 mV below 0.70 V); with σ = 6.45 mV one sample in fifty at ff, −20 °C would fall out.
- **Fix.** The buffer's level shift from six 2/0.67 µm segments instead of four 2/1 µm (design sweep of VGS at 0.85 µA: 64 mV over the 2/4 µm device at tt, 53 at ff, 75 at ss, −25 µV/°C), VR unchanged. Sign-off sims: VREF 0.599 V at tt, 0.531–0.537 V at ff and 0.662–0.666 V at ss (margins 31 and 34 mV); drift 40.7 (tt), 56.0 (ss), 109.1 (ff) ppm/°C, lower than before at ff since the level shift falls slightly with heat while VR rises.

## Layout

The drawn lawmote_ref (`layout/lawmote_ref.py`, `make layout`); "sign-off run" here means `signoff run signoff/lawmote_ref.toml`, "--only" runs of its drc and lvs while drawing.

- **The start-up was drawn before its revision.** LVS: 128 NMOS against 129 and an unmatched SB. Cause: the start-up had meanwhile gained a second sense unit (XMS m=2), a stacked injector (XMI1 + XMI4, 0.3/8 µm each) and a 4.1 µm MIM. Fix: the PMOS array holds 31 units (rows of 15 and 16, the second half a pitch off, both mirror-symmetric about one axis, the two sense units at its centre); the injector stack, MK and the ENI pair sit in a second NMOS row whose wires come down on Metal3; the MIM moved over the n-well's free corner. The start-up and power-down devices are one table in the script, so the next revision is an edit there.
- **pSD notches at the PMOS rows' ends (pSD.b).** The units' own pSD left gaps under 0.31 µm around the gate-contact gap between the last unit and the dummy, and between the array and the small PMOS. Fix: one pSD over each row, dummies and gate pads included, and the small PMOS row's pSD 0.78 µm clear of the array's.
- **A dummy's gate contact off its poly (Cnt.g).** The right dummies' gate pad was drawn from the contact towards the active instead of away from it. Fix: the pad runs from the active's edge outwards on both sides.
- **Metal1 notch at the row-2 drain stubs (M1.b, 30 places).** A 0.21 µm stub between the 0.75 µm contact strip and the 0.31 µm via pad left a 0.085 µm notch. Fix: the stub as wide as the pad.
- **A track shorter than Metal2's minimum area (M2.d).** ENB has one connection (the seven ENB gates share one Metal1 bar), so its track was 0.6 µm long. Fix: every track at least 1 µm.
- **Two same-net Via2 overlapping on the S track (V2.a).** The MIM's Metal3 wire and the inverter's gate wire landed 0.12 µm apart. Fix: a via that close to a same-net one is replaced by a Metal3 bridge to it.
- **Metal3 wires of row N2 meeting row N's (script check).** MK's source wire (VSS) came down 0.12 µm from row N's ENB gate wire, and a short device lifted to Metal3 has its source and gate wires 0.26 µm apart. Cause: every terminal of row N2 crosses row N on Metal3. Fix: rows that lift diffusions are drawn first, and each gate group takes its wire from the member farthest from the other nets' wires; the script stops on any remaining clash.
- **A failed layout script built nothing and reported success.** `klayout -zz -r` exits 0, silently, on `SystemExit("...")`. Fix: the script raises its own exception, which klayout prints and exits 1 on, so `make layout` fails.
- **The extracted block's operating point failed at ss, −20 °C** (ref_drift: gmin, source stepping and the transient fallback all failed; guesses on ports only). The schematic converged only by the transient fallback, whose first point was 0.53 mV short of settled (the next step moved VR by 0.63 mV, the following ones by 0.10 mV), which alone raised the ss box figure from 67 to 76 ppm/°C. Fix: guesses also on the labelled inner nets (VGN, xcore/vgc, xcore/vx, xsu/s) and `.option itl2=1000` in the deck: every corner's first point now converges in DC (gmin or source stepping), vr_drift 48.3 (tt), 67.2 (ss), 116.6 (ff) ppm/°C extracted (sign-off run).

## Model against the extracted transistors

The model (`lawmote/model.py`) against the whole circuit with lawmote_ref extracted, row model_vref (≤ 4 mV over −20..85 °C at tt, ss and ff; aim 2 mV). Each attempt is a run of the model's command bench, `signoff sim signoff/lawmote.toml model --corner C` (before the bench entered `signoff/lawmote.toml`: the same bench in a scratch configuration), on the extracted lawmote_ref. "VX", "I0" and "VGC" of the transistors were read from design sweeps of the schematic core with an ammeter in M3's and M8's drains, outside the project.

- **Attempt 1: one sweep a device, source at VSS.** 58 mV at tt. The model's I0 was 388 nA against 229 nA. Cause: the stacked unit was swept only as a diode; M7 works in triode (drain at VX, 62–93 mV) and M6 with its source on VX, and this kit's devices follow the bulk-referenced relations only near the source voltage they were swept at: an 8/4 µm device's weak-inversion current falls by 0.075 for 75 mV of source voltage, not by exp(−VS/Ut) = 0.055, and M6's current at its real VGC and VX was 0.61–0.73 of the model's. Fix: each device swept as the circuit uses it: M6 with its source at 50 and 100 mV (the parameters taken between them at the model's VX), M7 with its drain at VX, M9 as its two units in series, M1 with its source on VX, the buffer's inputs with their upper devices and sources on the tail.
- **Attempt 2: M1's drain, the mirror and the buffer's drains.** 8.3 mV at tt, then 2.1 mV; hot, VX was 2.2 mV low. Cause: M1's drain-induced threshold shift (VX rose from 69.5 to 79.2 mV as M1's drain went from 0.15 to 0.6 V in a fixture of the pair at 227 nA: about 27 mV/V even at L = 4 µm); the cascode MC1 holds D1 at 0.32–0.40 V over temperature. Fix: M1 swept at two drain-source voltages (0.2 and 0.4 V) and MC1 swept with its source near D1, so the model finds D1 = VGC − VGS(MC1) and takes M1 between the two; the PMOS unit swept at two drain voltages, so every mirror output (M4, M5, M8, the bias bank's units) carries its ratio at its own drain voltage; the buffer's inputs swept at two drain voltages and taken at their own drains (VREF, and the buffer mirror's diode).
- **Attempt 3: M7's triode fit jittered.** The model's I0 stepped by up to 10 % between neighbouring temperatures (3–4 mV of VR). Cause: a triode sweep shows no saturated weak-inversion plateau, so its slope factor n was ill-determined (1.59 to 1.28 over temperature against 1.51 to 1.38 for the same unit saturated). Fix: M7's sweeps take n from M6's saturated sweep and fit VT0 and IS only; each device is fitted over the inversion range it works in (for example M6 and M9 over IC 0.2–8, the pair's M1 over 0.002–0.2).
- **Result of attempt 3** (model bench on the extracted core, in `signoff run signoff/lawmote.toml`): largest |model − transistors| 1.52 mV at tt, 3.43 mV at ss and 3.40 mV at ff: the row met at every corner, the aim of 2 mV at tt only. At ss, −20 °C VR was 3.1 mV high. Cause: M7's current at the transistors' own VGC and VX (design sweep, schematic core) was 2.3 % high at ss, −20 °C and 1.1 % at ff, −20 °C, while every other device was within 0.5 %; I0 moves 6 % per 1 mV of the self-cascode's VX, so a 1 % error in M7 moves VR by about 1.5 mV. M7's sweeps were fitted over IC 0.5–20, far wider than its forward end's 2.5–6.
- **Attempt 4: M7 fitted where it works.** M7's sweeps fitted over IC 2–8 (M7's current error at those points: 0.0 % at ss, −20 °C, 0.2 % at ff, −20 °C), and the pair's diode M2 over IC 0.01–30 (its VX at the transistors' I0 within 0.4 mV). Scratch runs of the model bench on the extracted core: 0.59 mV at tt, 1.11 mV at ss, 1.80 mV at ff; VR within 0.9 mV everywhere, the rest the buffer's level shift at ff (the model 0.7–1.1 mV low). The aim of 2 mV is met at every corner; the sign-off run's figures are in the README's table.

## Noise bench

`bench/noise.sp` (`.noise` of the whole circuit, lawmote_ref extracted; run by `make model` through `noise/lawmote_noise.toml`, outside CI).

- **A second operating point failed at ss, −20 °C** ("timestep too small" after the `op`). Cause: ngspice kept the first solution's state for the noise analysis's own operating point. Fix: `reset` between `op` and `noise`.
- **The spectrum was empty.** `.noise` saves nothing under a `.save` list. Fix: `save all` before it.
- **`.noise` refused to run.** It needs an AC value on its input source, and ngspice refuses it under KLU. Fix: `VDD … AC 1` and `.options sparse`.

## The whole IP drawn

The three other leaves drawn (`layout/lawmote_buf.py`, `layout/lawmote_bias.py`, `layout/lawmote_en.py`), the top assembled from the four leaves' GDS (`layout/lawmote.py`), and the wiring between blocks taken from the assembly (`tools/wires.py`). "Own run" is `signoff run signoff/lawmote_X.toml`; "--only" runs of drc and lvs while drawing.

- **Drawing helpers shared.** The boxes, contact rows, vias, PCell placement, ties and the last step (flatten, drop the PCells' pin and substrate-marker layers, write) moved to `layout/lawmote_draw.py`; lawmote_ref's GDS from the changed script is the same cell (an XOR of every layer against the GDS before the move is empty, the labels equal).
- **Buffer: pSD notches (pSD.b, 6 places).** The single-finger 4/4 µm PMOS of the load, 0.6 µm apart, left 0.24 µm between their own pSD. Fix: one pSD over the row, 0.3 µm past the actives, as the PCells' own.
- **Buffer: Metal2 notch and endcaps (M2.b, M2.c1).** A 0.30 µm strap between 0.39 µm via pads 0.18 µm apart left a notch; the bands' dummies reached the VSS rail on a Metal2 wire ending at its Via1. Fix: every strap as tall as the pads (0.39 µm); a pad at the wire's end.
- **Buffer: the stability bench's operating point came from ngspice's transient fallback at ss, −20 °C** (the sign-off noted it; tt and ff converged by source stepping). Cause: Newton does not converge from any guess on this self-biased circuit, even from the tt operating point on every inner net the extraction keeps (the buffer's g, tail, x1, x2 and lawmote_ref's labelled nets), and source stepping gave up under the configuration's reltol of 1e-4. Fix: the full set of guesses and a relative tolerance of 1e-3 for this deck: source stepping then finishes at every corner (VREF moves by 0.05 mV at ss, pm_deg by less than 0.01°; `signoff sim … buf_stability`, extracted buffer). A plain Newton operating point was not reached.
- **Buffer: the planned 32 µm width.** Each upper input device (32/4 µm in 8 fingers) is 35 µm long in one row. Fix: each as two 4-finger halves, one above the other over its own lower device, so the two stacks stand side by side, mirror images about the tail's axis; the block is 36.4 × 27.6 µm, and the whole IP still lies within its 6,000 µm² target.
- **Bias bank: the operating point of its own bench** (`bias_alone`). The enabled `.op` never converged by Newton, even from exact guesses; at ss, −20 °C ngspice fell back to a transient operating point that read 48.68 nA against the settled 48.86. Cause: the reference's self-biased core (lawmote_ref's schematic drives VR and VGP) and its many inner stack nodes that no guess reaches. Fix: a transient from the disabled state (its operating point by Newton from guesses at the power-down levels), ENI and ENB switched at 1 µs, IBIAS averaged over 28–30 µs; the project row bias_settled holds the last step under 0.5 nA (at most 0.0003 nA).
- **Bias bank: first DRC pass.** M1.a, a sliver beside the tie rail's end: the VSS strap aligned with the rail. M2.b, the VDD stub's two via stacks 0.06 µm apart: one Metal2 pad over both.
- **Bias bank: trim switch leakage (seen, not a failure).** At ff, 85 °C each off trim switch (XS0..2, 0.5/0.3 µm) leaks about 0.3 nA into IBIAS, so the steps are uneven there (5.53 / 5.83 / 6.13 nA for TRIM0 / 1 / 2, extracted bank alone, all eight codes, a design run outside the sign-off) though monotonic; at tt, 27 °C they are 6.005–6.013 nA. A longer or stacked switch would cut it; the project row trim_step (≥ 3 nA) holds.
- **Top: the area target.** The first assembly, with 1.5 µm margins and a 1.0 µm track pitch, was 111.8 × 56.5 µm = 6,311 µm². Fix: tracks at 0.8 µm pitch (the rails 0.6 µm wide), 1.0 µm margins, the bias bank's bottom on the block's edge: 110.3 × 51.5 µm = 5,675 µm².
- **Top: the rails' right ends under no PIN or OBS** (the sign-off's lef check). The VDD and VSS rails ran to the right edge, where the LEF has neither a pin nor Metal2 obstruction. Fix: the rails stop at the edge's margin; their pins are at the left edge.
- **Top: lawmote_ref's ports are inside the block.** It was drawn before the port-stub convention, with its ports on Metal2 tracks in its middle channel. Fix (no change to lawmote_ref): the top takes each port down by a straight Metal3 wire from a Via2 on its track, at an x where the block has no Metal3 within 0.36 µm (found from the GDS and checked by the script each time it runs).
- **Operating points from ngspice's transient fallback (review R24).** The whole circuit's drift bench at tt (the sweep's first point, −20 °C), its stability bench at ss (earlier runs: line at ss too), the model's sweep at tt and ss and the buffer's own stability bench at ss took their operating point from the fallback, which ngspice only notes. Cause: Newton from the guesses does not converge on this self-biased circuit with its many inner stack nodes, and gmin and source stepping gave up within ngspice's default budgets (itl1 100, itl2 50, source steps). Fix: more Newton iterations for the operating point and each sweep point (`itl1=1000 itl2=1000` in drift, line and the model's sweep), finer gmin steps in the stability bench (`itl2=1000 gminfactor=3`), and the buffer bench's own fix above; `lawmote.measure log` now fails any such run. Every one now converges by gmin or source stepping at tt, ss and ff; plain Newton is still not reached. (Superseded by the two-pass operating point, "Bench and measurement".)
- **Stability bench at the crossings.** The first fix for the stability bench, finer source stepping (`srcsteps=200`), met tt, ss and ff but found no operating point at all at the crossing corners ff_cold and fs ("Transient op failed, timestep too small"; `signoff sim crossings/lawmote_crossings.toml stability`), and failed 5 of a design grid of 30 conditions (5 processes × 3 temperatures × 2 supplies). Cause: at −20 °C the nodes between the off stacked power-down devices see 1e-14 S or less (the kit's PSP adds no gmin), Newton from the guesses diverges, and dynamic gmin stepping meets a fold near 1.9 nS where the low-current branch it follows ends; whether a run jumps it depends on changes that mean nothing electrically (a 1 fF capacitor with no DC effect flipped 2 of 4 hard cases). A global `rshunt` worked only in a narrow range and stopped working once every block was extracted. Fix: `itl1=1000 itl2=1000 gminfactor=3` (gmin steps of 3 instead of 10; 2 to 5 all work): the op and the AC analysis's own operating point converge by gmin stepping at tt, ss, ff and the seven crossings, 30 of 30 on the grid, 55 of 55 with drift and line (design runs). Options are judged over such a grid, not at three corners; the log check guards a regression. A circuit-side cure (a defined level on the stacks' inner nodes while off) is not made.
- **Enable buffer: Metal1 spacing.** ENB's Metal1 along inverter 2's PMOS gate bar came 0.155 µm from the PMOS contact's Metal1 (rule 0.18). Fix: the bar 0.1 µm further from the active (seen in the script's geometry before DRC).
- **Enable buffer: poly on the active.** The first NMOS poly bar started on the active's edge, over the shared diffusion. Fix: the bar starts 0.1 µm above the active, short gate extensions join it.
- **Enable buffer: its bench.** The off current is read from a transient after it settles (no fallback operating point can hide there); the blocks' gate loads on ENI and ENB sit on a supply of their own, so their leakage is not counted as the buffer's. Extracted, at ff: 0.550 nA (limit 20); the project row en_off_levels holds ENB − ENI at 99.997 % of VDD in that state, so a dead or stuck buffer, which would also draw little, fails.

## VREF trim

The trim (pins VTRIM4..VTRIM0, code = 8c + k; `netlist/lawmote_buf.sp`, stacks in `lawmote/vtrim.py`) is in the product: the buffer and the top are redrawn with it and every row is judged with it, at the mid code 15. It was first designed and searched on the schematic in a configuration outside `signoff/`, then integrated whole once (commit 90fbdc4, "the trial") and taken back out while the three faults below stood. "Stack sweep" is a scratch deck of single input stacks, each diode-connected under its upper device at 0.85 µA with its source at 0.2 V, at tt, ss and ff and −20, 27 and 85 °C; "IP run" is `signoff sim signoff/lawmote_ip.toml ip_settle --corner ss` (the whole IP extracted as one); "sign-off run" is `signoff run signoff/lawmote.toml` with the trim in (section end).

- **Binary bits as series sections failed.** Each bit a section of the VREF-side input stack, two parallel options of one length (two 0.13 µm segments against one 0.26 µm), chosen through their gates. Stack sweep at tt: the steps fell from 5.2 to 2.6 mV as the code rose, and the VR-side MSB jumped 76 mV. Cause: a series stack in moderate inversion weighs its segments' thresholds like a logarithm of their spread, not a length-weighted mean, and the section's two options differ by about 100 mV, far more than nUt. With the bits split between the two sides (each bit's sections half on each), the steps ran from 2.5 to 30 mV. Fix: one whole stack per level, chosen one-hot. A stack's segments all have one length, so at equal W/L its gate voltage is a smooth function of that length alone (W/L exact to 0.2 %: stacks of 27 and 28 segments of 0.20 µm differ by 0.6 mV). Code = 8c + k: eight fine stacks on the VR side, four coarse ones about eight steps apart on the VREF side. Each stack mixes two lengths 10 nm apart (`lawmote/vtrim.py`): their local thresholds differ by far less than nUt, so the mix interpolates linearly.
- **Stacks chosen through their sources loaded VR.** First selection: every stack's gate on its input, and its source reaching the tail through three NMOS switches (three on each side, so that the drops cancel). `signoff sim … settle --schematic` at tt took 3.2 µs, and 4.2 µs at −20 °C, against 1.3–1.6 µs before. Cause: each unselected stack's floating source rose to x1, and its channel inverted as VR rose, adding about 1 pF to VR (145 nA charges it). Fix: selection through the gates. NMOS pass trees take VR or VFB to the chosen stack's gate, every other gate is held at VSS, and every source is on the tail: 1.84 µs at tt (schematic). The pass devices were thought too weak at mid-rail (0.49 V of gate drive at ss, −20 °C), but the chosen gate follows VR within 1 mV there (extracted, settle run at ss, −20 °C). They carry no DC current.
- **The mid code starved the tail.** With code 16 untrimmed, the VR side used the fine stack of highest threshold. The tail node sat at 0.10 V when settled at tt, −20 °C, and settling took 2.45 µs (schematic). Fix: mid code 15 (VTRIM3..0 high, VTRIM4 low), whose VR-side stack has the lowest threshold: 1.94 µs at tt, −20 °C (schematic). VREF is 0.5975 V at tt, 27 °C.
- **Steps at the coarse boundaries vary with the corner.** Between short segments (0.14–0.26 µm) the threshold difference hardly moves with corner. Between longer ones (0.28–0.45 µm, the fine set) it spreads 12 % wider at ss and 11 % narrower at ff. So each coarse jump less seven fine steps varies: the stack sweep predicted steps of 2.9–9.9 mV over the nine corner and temperature points, with the coarse stacks placed to centre each boundary. the `vtrim` bench on the schematics, 27 °C, before landing:

  | corner | step min–max | below the mid code (code 0) | above it (code 31) | VREF at code 15 |
  |---|---|---|---|---|
  | tt | 6.14–7.12 mV | −98.5 mV | +106.4 mV | 0.5975 V |
  | ss | 3.88–9.31 mV | −102.6 mV | +100.9 mV | 0.6569 V |
  | ff | 5.80–8.86 mV | −92.6 mV | +103.9 mV | 0.5377 V |

  Steps are in order, at most 10 mV, and reach 85 mV each way at every corner.
- **The search on the schematics, before landing (`trim_search`, one run a corner, no mismatch).** At tt it picked code 15: err27 2.58 mV, errt 5.99 mV. At ff it picked code 24: err27 2.04 mV, errt 7.65 mV. Both meet the project's 6 and 12 mV. At ss the transient picked code 7, 2.41 mV from 0.600 V. The temperature sweep at that code then took its operating point at −20 °C from ngspice's transient fallback, so the log check rejected the run. This is the ss problem below, and it occurs on the schematics too. Over 20 fixed-seed samples at tt (`signoff sim trim/lawmote_trim.toml trim_search --corner tt --schematic --at temp=27 --samples 20`, every run converged by Newton), the search picked codes 14 to 16. err27 was at worst 4.94 mV (mean 2.08) and errt at worst 8.23 mV (mean 4.34). The trimmed VREF at 27 °C had a sigma of 2.33 mV. Every sample met the 6 and 12 mV rows. The worst err27 is close to a whole half step. Cause: the mid code 15 sits on a coarse boundary (15 to 16 changes both stacks), where four stacks' mismatch adds to the step. A mid code inside a fine group would avoid that. The samples at ss and ff have not been run. Two attempts to lower the stacks' gate voltage made the corners' spread worse: W/L = 2 (5.4 µm over 2.7 µm) and W/L = 1 (2.7/2.7 µm), each placed the same way, gave boundary steps from −2 to 14 mV in stack sweeps. Both stay at W/L = 0.5.
- **DC operating points at ss, −20 °C (fixed).** In the trial, with every block extracted, the drift, line and stability benches and the model's sweep all ran at ss. In each, dynamic gmin, true gmin and source stepping failed, and ngspice fell back to a transient operating point, which the log check rejects (R24). Tried on the stability deck, all with the fallback: gminfactor 1.5, 2, 2.5, 3.5, 4, 5, 6 and 8; gminsteps=50; srcsteps 100 and 1000; itl1/itl2 of 5000; pivrel; rshunt of 1e10 to 1e13 (1e10 converged, but to VREF = 0.18 V); guesses on the 91 named nets at their settled values. Two removals from the extracted deck did not help either: the unselected stacks, and the pass trees (the chosen gates tied straight to the inputs). The untrimmed design also falls back at ss on its schematics but converges extracted (`signoff sim … stability --corner ss`, both runs today), so the fold the R24 note describes lies near. What works: a guess on every node at its value from a settled transient (417 nodes). Plain Newton then converges in 2 s with no stepping, and the phase margin is 76.5°. Fix (made): every DC and AC bench takes its operating point in two passes, a settled transient that writes a guess for every node, then the analysis (`lawmote/settled.py`; "Bench and measurement"). Continuation does not help either: a DC sweep of temperature from 85 °C downward (stability deck at ss, trial, extracted) converges at 85 °C by gmin stepping, then loses its branch between −10 and −15 °C, where every kind of stepping fails. Yet the settled transient at −20 °C is an operating point that Newton accepts. So the DC solution curve, as ngspice follows it, is lost near −15 °C at ss; the two-pass sweeps now start at −20 °C from the settled guesses and follow the curve upward, and converge at every corner.
- **Settling at ss: the budget of 0.3 µs more is missed** (the settle row, ≤ 3 µs, holds). In the trial, ip_settle on the whole extracted IP took 2.33 µs at ss, −20 °C, against 1.575 µs untrimmed, and the other ss temperatures were over the budget too (1.78 and 1.52 µs against 1.30 and 1.18). First cause found: the stacks' short segments put the VR side's gate voltage about 95 mV above the old 2/4 µm device (stack sweep at ss, −20 °C: 685 mV against about 590 mV), and the tail node sits at 0.14 V when settled (0.24 V before). But a tail that needs less headroom does not help: a tail unit's current at 0.05 / 0.1 / 0.2 V is 68 / 81 / 87 % of its current at 0.4 V. Probing the IP run showed VR itself rising more slowly than untrimmed (0.467 V against 0.505 V at 2.6 µs): while the pair is still off, the upper input device's gate (32/4 µm, 128 µm²) is a plain load on VR, which the core charges with about 145 nA, and the higher gate voltage keeps the pair off longer. Attempts, each recorded: (1) tail 18 units instead of 15, 2.33 µs (schematic, from 2.55); (2) every stack at W/L = 1 (5.4/5.4 µm), 2.74 µs (schematic; twice the gate area); (3) the mid code's VR-side stack at a quarter of the area, 2.28 µs (schematic, VREF −10 mV); (4) the fine set on fewer, longer segments to lower the gate voltage: no table met steps of 1–10 mV at tt, ss and ff with a useful drop (2556 candidate stacks swept; each segment adds about 6.5 mV, and with few segments that spreads ±20–25 % between ss and ff); (5) the upper devices at the same W/L of 8 on a shorter length, less gate on VR. IP runs at ss, −20 / 27 / 85 °C against 1.875 / 1.603 / 1.477 µs allowed: 16/2 µm 1.916 / 1.648 / 1.529; 12/2 µm 1.886 / 1.626 / 1.514; 12/1.5 µm 1.850 / 1.599 / 1.492; 8/1 µm 1.796 / 1.563 / 1.472, within the budget. But the same gate damped VR's overshoot after EN: at ff, −20 °C (IP runs) VREF overshoots 2.26 % with 32/4 µm, 6.32 % with 16/2, 7.22 % with 12/1.5 and 7.94 % with 8/1 (the sign-off run with 8/1: 8.00 % at ff, −20 °C and 6.79 % at 27 °C), against the project's row of 5 % (settle_overshoot, review R13), which is not eased. So the upper devices stay 32/4 µm, the overshoot row keeps its margin (2.26 % against 4.41 % untrimmed), and the settling budget stays missed at ss: the figures are in the sign-off run and `signoff/pending` (row vtrim_settle_budget). Left to try: damping VR's overshoot by the start-up's injector (lawmote_ref, drawn) rather than by a load on VR, so that the upper devices can shrink.
- **Pass-tree leakage at ff, 85 °C (fixed).** On the buffer alone (trial, design run), VR lost 14.7 nA and VFB 10.3 nA into the trees: each off 0.5/0.5 µm pass device leaks about 4.7 nA with 0.5 V across it and its source at 0 V (long lv NMOS have the lower threshold in this kit), not the 0.1 nA first assumed; about 5 mV on VR. Tried in a scratch deck: 0.15/0.13 µm pass devices leak 0.34 nA each, two stacked 0.14 nA, but the off hold-downs on the selected nodes still leave about 2 nA on VR. Fix: every hold-down holds its node at the tail node (0.12 V at ff, 85 °C) instead of VSS, so an unselected stack sits at VGS = 0 and every off pass device at VGS = −V(tail): the same device leaks 0.21 nA with its source at 0.1 V and 9 pA at 0.2 V. On the buffer alone (schematic, ff, 85 °C, 1.32 V, code 15) VR loses 0.081 nA and VFB 0.203 nA, and VR rises 5.5 mV to 0.4851 V. The buffer's own stability bench then fell back to a transient operating point at ff (holding only the coarse side at VSS still fell back; holding only the fine side converged but brought back 4.7 nA): it takes its operating point in two passes like the others now, and `signoff run signoff/lawmote_buf.toml` passes.
- **The high codes at ss, 1.08 V, −20 °C (open, review R47).** On the whole IP extracted, in runs outside the project's benches, codes 21, 23, 27 and 31 fail to settle within 3 µs of EN, and code 31 does not settle at all. Cause: the coarse tree's NMOS pass devices, gates at VDD, carry VFB (= VREF, near 0.7 V at these codes) to the chosen stack's gate and are near cut-off at ss cold, which puts a slow pole in the buffer's loop; the vtrim bench steps the codes at 27 °C only and trim_search sweeps temperature at the picked code only, so no bench sees it. Fix: none yet; a part trimmed to 0.600 V picks code 7 at ss (trim_search), and the README and datasheet say which codes fail (`signoff/pending`, vtrim_headroom).
- **Each code's temperature coefficient (review R27).** `make vtrim-tempco CORNER=tt` (`tempco/lawmote_tempco.toml`, one run a code, the whole circuit on the extracted leaves, VREF swept −20..85 °C from a settle pass at −20 °C; box drift as the drift bench's extractor), at tt:

  | code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
  |---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
  | ppm/°C | 50.1 | 51.6 | 52.4 | 54.9 | 55.0 | 55.4 | 55.5 | 56.3 | 60.7 | 61.9 | 62.5 | 64.7 | 64.7 | 64.9 | 64.9 | 65.4 |
  | VREF 27 °C (V) | 0.4991 | 0.5061 | 0.5123 | 0.5187 | 0.5256 | 0.5318 | 0.5383 | 0.5451 | 0.5515 | 0.5585 | 0.5647 | 0.5711 | 0.5780 | 0.5842 | 0.5908 | 0.5976 |

  | code | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
  |---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
  | ppm/°C | 91.4 | 92.2 | 92.5 | 94.2 | 94.0 | 93.8 | 93.5 | 93.6 | 137.6 | 137.9 | 137.9 | 139.1 | 138.4 | 137.8 | 137.1 | 136.7 |
  | VREF 27 °C (V) | 0.6045 | 0.6116 | 0.6178 | 0.6242 | 0.6311 | 0.6374 | 0.6440 | 0.6508 | 0.6577 | 0.6648 | 0.6710 | 0.6774 | 0.6843 | 0.6906 | 0.6971 | 0.7039 |

  Every code holds the drift row (≤ 250 ppm/°C). The fine stacks (VR side, k) move the drift by 1–6 ppm/°C across their eight codes, but each coarse stack (VREF side, c) adds 30–45 ppm/°C: the coarse stacks' segments are the shortest (0.14–0.26 µm), where the halo's threshold difference is not flat in temperature, so "a threshold difference at equal W/L keeps the drift" holds for the fine set and only roughly for the coarse one. The drift at tt's own mid code stays within the stretch row (≤ 120 ppm/°C); codes 24–31 exceed it there, but a tt part picks codes 13–18 (the samples), and the code a part picks at ss or ff sits where its VREF needs it: the rows trim_drift and trim_drift_samples hold the drift at every picked code in the sign-off run. Not run at ss and ff (`signoff/pending`, vtrim_tempco_ss_ff).
- **Area (aim missed).** The trim's twelve stacks, their trees and the five inverters make the buffer 36.4 × 48.78 µm (1776 µm², 1005 µm² untrimmed) and the whole IP 110.25 × 76.68 µm = 8454 µm², over the architecture's aim of 6,000 µm² (not a row). Not attempted: folding the stacks into fewer, taller rows.
- **Figures with the trim in, and what it costs** (sign-off run: `.ci/run` on a fresh clone of e09a449; every row at the mid code 15, extracted leaves; untrimmed figures from the last sign-off before the trim, the README's table of 5da5cf5).
  - Supply current at tt, 27 °C: 2.692 µA (2.772 untrimmed): within the budget of 0.3 µA more.
  - Power-down current at ff, 85 °C (iddq_off, stretch): 13.21 nA (11.13 untrimmed), 2.08 nA more against the budget of 2 nA: missed by 0.08 nA (`signoff/pending`, vtrim_iddq_budget). It was 12.95 nA in the trial, with the trees' holds on VSS; the holds on the tail node, which cut the enabled leakage from VR (section above), add about 0.26 nA when off. Not attempted: stacking the five trim inverters' devices further, or holding the tail low while off.
  - Settling: the settle row's worst is 2.35 µs at ss, −20 °C (1.85 µs at ff, −20 °C untrimmed; its margin under 3 µs falls from 1.15 to 0.65 µs, 43 %). ip_settle (lawmote_ip): 1.76 / 1.79 / 1.63 µs at tt, 2.34 / 1.76 / 1.71 at ss and 2.00 / 1.74 / 1.48 at ff, −20 / 27 / 85 °C, against 1.84 / 1.64 / 1.51, 1.57 / 1.30 / 1.42 and 1.86 / 1.64 / 1.40 untrimmed (IP runs of the untrimmed tree): the budget of 0.3 µs more is missed at ss, −20 and 27 °C (section above; `signoff/pending`, vtrim_settle_budget).
  - Phase margin at ss: 76.7° (85.4–86.6° untrimmed at every corner; margin over 50° down 25 %): the VR side's pass tree and the chosen stack's gate add a pole on the input, and at ss the pass devices' drive is weakest; tt and ff stay at 86.1 and 86.9°.
  - Drift at the mid code: 65.4 / 85.9 / 134.1 ppm/°C at tt / ss / ff (41.0 / 55.9 / 109.3 untrimmed; the locked row's margin under 250 ppm/°C falls by 12 / 15 / 18 %, and the stretch row's at tt from 79 to 55 ppm/°C). Cause: the mid code's coarse stack is of short segments, whose threshold difference is not flat in temperature (the table above), and at ff VR's hot rise is no longer offset by the 15 nA the trees drew from VR at 85 °C.
  - Line regulation 8.67 / 7.77 / 9.28 mV/V (9.79 / 8.68 / 10.39 untrimmed); overshoot after enable at most 2.25 % (4.41 % untrimmed); IBIAS (48.21 nA at tt) and start-up unchanged; VREF at tt 0.5976 V (0.5988 untrimmed).
  - Area: the whole IP 8454 µm² (5675 untrimmed; section above).
  - The model (model bench, extracted leaves): model_vref 0.95 / 1.29 / 0.89 mV at tt / ss / ff; it picks codes 15 / 7 / 24, the codes the transistors' search picks (model's trimmed err27 2.10 / 3.02 / 0.96 mV and errt 5.03 / 3.60 / 7.21 mV, against the transistors' 2.44 / 2.34 / 1.27 and 5.98 / 3.10 / 7.59 mV).
  - CI: the whole `.ci/run` took 2332 s (39 minutes), `signoff run signoff/lawmote.toml` 1973 s of it, over the aim of 30 minutes (`signoff/pending`, ci_time): the trim search's 20 samples at tt are each a 99 µs transient through every code (about 200 s) and a settle pass and sweep (about 35 s).
- **KLayout temp folders (review R30).** Every KLayout run in the Makefile now gets its own TMPDIR, made and removed by the recipe. The kit's PCell library writes a fixed file into the temp folder while it loads, so parallel runs raced.

## Supplies a chip can reach

The top's supplies moved onto Metal4 straps, a VSS plate covers lawmote_ref and the VR and VGP wiring, the LEF follows the kit's SRAM macros, and the start-up's arming capacitor became a MOS capacitor, so the block draws nothing above Metal4 (review R30–R32). "--only" runs are `signoff run signoff/lawmote_ip.toml --only drc,lvs,lef` while drawing.

- **KLayout runs that race (R30).** Two KLayout runs that load the kit's PCells at once break each other: the PCell library writes a fixed file into the temp folder. Every KLayout recipe of the Makefile runs with a temp folder of its own (`KLAYOUT_RUN`, `KLAYOUT_END`). Four leaf scripts started together with one shared temp folder failed in 4 of 6 rounds (6 of 24 runs: "PCell not found" after the library's FileNotFoundError); `make -j4 layout` in a clean clone, each run with its own folder, passed 6 of 6.
- **A shield piece with no VSS rail.** The first VSS plate was cut from the VR and VGP wiring's outlines alone; the piece over VGP's drop left of the first VDD strap had no VSS rail under it, and the script stopped (LayoutError). Fix: the channel from the VGP track up to lawmote_ref belongs to the shield, so every piece crosses the channel's VSS rail and drops onto it.
- **Via stacks off the 5 nm grid, and V1.c.** The first DRC run: 14 V1.c, 14 V1.c1 and about 140 off-grid errors. Cause: stack centres clamped to a target point off the grid, and one enclosure for every via level where Via1 needs 0.01 µm of Metal1 and Via2/Via3 0.005. Fix: centres snapped to 5 nm, the enclosure set per via level.
- **VDD straps over VR inside the leaves.** The first placement checked only the top's own VR wiring: one VDD strap landed over lawmote_ref's VR track, 0.19 µm beside VR's Metal3 riser in the PMOS array, the other over lawmote_buf's VR strap. VR is referred to VSS, so a VDD strap over it couples supply noise into the reference. Fix: VR's metal is traced through each leaf, and no VDD strap comes within 1 µm of it (the straps at x 2.95 and 89.63 µm).
- **Metal4 slit rule once the MIM is gone.** With the MIM stripped, DRC failed "Max. Metal4 width without requiring a slit = 30.00" (Slt.c): the MIM's keep-out hole had split a 33 µm plate piece. Fix: plate pieces are cut into columns at most 25 µm wide, 0.6 µm apart (0.6 µm slits over VR stay unshielded).
- **A floating strap can pass LVS.** A strap left without its via stacks passes LVS if it carries no label: a net with no devices is dropped. Fix: each strap and each plate piece carries its own VDD or VSS label, so the sign-off sees the port open ("the port VDD is open: its labels at (4.35,38.34), (91.03,38.34) are not connected"); the planted fault `lawmote_top_vdd_strap_unstacked` is that slip.
- **The Metal4 over the leaves (seen, not a failure).** It adds about 13 fF to VGN, 4–5 fF to VGC and S, 3.5 fF to VX, and 1.8–9.6 fF to the nets between blocks (VGP 7.98 → 17.53 fF, VR 16.01 → 23.37 fF; `make wires`). At tt, −20 °C the re-enable overshoot now crosses the 1 % band, so that edge's settling goes from 1.76 to 2.01 µs (`signoff sim signoff/lawmote_ip.toml ip_settle --corner tt`, whole IP extracted); the settle row (3 µs) holds. In the first fresh-clone `.ci/run` after the change (30c8581) ip_settle reads 2.03 / 1.82 / 1.65 µs at tt, 2.34 / 1.77 / 1.73 µs at ss and 2.02 / 1.76 / 1.51 µs at ff (−20 / 27 / 85 °C), the worst overshoot 3.00 % (ff, 27 °C; 5 % row); at ss, 85 °C the trim's settling budget is now missed by 0.01 µs (`signoff/pending`). Without the leaves' inner-net share the models configuration read 1.78 µs there, 0.23 µs faster than the whole IP extracted; with it the two agree within 25 ns, so `make wires` writes that share too (`build/wires/lawmote_inner.sp`).
- **The arming capacitor above Metal4 (R32).** CS was a 25 fF MIM, its VSS plate on Metal5 and S on TopMetal1, where a chip's grid and fill run: a stripe on S tied to VDD would keep the injector from ever firing, one tied to VSS would never let it go. Fix: CS is an sg13_lv PMOS, nine fingers of 4/0.13 µm, gate on S, diffusions and an n-well of its own on VSS (`netlist/lawmote_startup.sp`, `layout/lawmote_ref.py`), so nothing of it couples S to VDD; lawmote_ref now draws nothing above Metal3, at the same 70.84 × 26.46 µm. Its capacitance against S's voltage is read by `bench/startup_cap.sp` (a 1 MHz small signal on S swept from −0.1 to 1.3 V, C = −Im(I)/2πf, every other terminal at VSS, at −20, 27 and 85 °C and tt, ss, ff): 26.3–28.1 fF at S = 0 V and 25.7–27.2 fF at 0.6 V in the form the extraction gives (`pre_layout=0`), against the MIM's 25.9 fF; 37.9–40.6 fF at 0 V in the schematic form (`pre_layout=1`, the kit's own estimate of overlap and contact capacitance, which Magic's extraction here does not return). The NMOS that the review expected (gate on S, the rest on VSS) is not several times the MIM's area near 0 V: the same nine fingers give about 36 fF there, but it inverts above about 0.2 V (43–47 fC to take S to 1.0 V, against 26–28) and draws 12.5 nA of gate current at ff, 85 °C against the 57 nA sense current that holds S high. A PMOS with its well on S inverts above 0.3 V; an off NMOS's diffusion gives only about 0.26 fF/µm².
- **A long-channel PMOS capacitor raised VREF's overshoot.** A first CS of one 4/3 µm PMOS (30 fF at S = 0) raised the settle bench's overshoot at ff from 2.25 / 2.53 / 1.80 % to 3.20 / 3.50 / 2.57 % (−20 / 27 / 85 °C), and at ss, 85 °C the re-enable edge's overshoot crossed the 1 % band (settling 1.40 → 1.74 µs). Cause: its n-well accumulates above about 0.7 V, 30 fF becomes 142 fF at 1.2 V, so taking S to 1.0 V needs 50–58 fC against the MIM's 26; the injector stays on about 13 ns longer and puts more charge on VGP. Fix: short fingers of 0.13 µm, flat up to 0.6 V (26.5–28 fC to 1.0 V).
- **The capacitor's schematic form did not match its extraction.** An eight-finger CS written `w=32u ng=8` (28.5 fF) was extracted as eight `w=4u` devices with `pre_layout=0`, 23.5 fF: S released 4 ns sooner and ss, −20 °C's settling went from 2.35 to 2.47 µs. Cause: for extracted devices the kit shortens the gate overlap by about a third, expecting the extraction to add the gate-to-contact capacitance, which it does not here. Fix: the schematic writes the fingers as the extraction gives them (`ng=1 m=9`), and the size comes from the `pre_layout=0` reading.
- **CS's pSD too close to the top tie rail.** The first drawing failed pSD.b at (49.14, 25.85): the PCell's pSD, 0.30 µm past its active, came 0.30 µm from the rail's against 0.31. Fix: CS 50 nm lower, and the script checks that spacing.
- **Arming margin, read from the nets (seen, not a failure).** The startup row reads 0 µs with the MIM and with the new CS alike, so it shows no margin. The highest S/VDD before the injector fires during the bench's 100 µs ramp (the inverter switches near 0.5) is 0.099–0.166 with the new CS, 0.102–0.174 with the MIM and 0.112–0.371 with no CS at all (tt, ss, ff at −20 and 85 °C, scratch copies of the startup runs); the core releases at the same supply as with the MIM within 2 mV. With a 1 ms ramp (a scratch copy of the bench) the core starts at ss and ff, −20 and 85 °C every time. How much charge the injector delivers cuts both ways: more on S speeds the cold start at ss, −20 °C and raises the overshoot at ff; the final CS sits where the MIM did.
