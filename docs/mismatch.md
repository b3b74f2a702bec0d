# Lawmote mismatch, 300 fixed seeds

Run: `make mismatch` (that is, `signoff sim signoff/lawmote.toml mismatch --corner tt --samples 300`) on 2026-12-25, on the schematic netlists of this commit, tt, 1.2 V, 27 °C; seeds 1 to 300, the kit's per-instance mismatch (`mos_tt_mismatch`), one sample a run. The bench is `bench/mismatch.sp`: EN rises at 0.5 µs, VREF is read over 9.5–10 µs, so the buffer's offset (and its deliberate 43 mV threshold difference) is included.

| figure | mean | sigma | least | greatest | runs |
|---|---|---|---|---|---|
| VREF | 580.6 mV | 6.45 mV | 563.6 mV | 599.9 mV | 300 of 300 |
| IBIAS (code 4) | 48.76 nA | 2.10 nA | – | – | 300 of 300 |

The row vref_sigma (≤ 12 mV) is judged by the sign-off on 50 seeds (5.0 mV in its run of the same day); the 300-seed sigma above is the better estimate. The split by block (design sweep, 30 seeds each with the kit's mismatch switched off in every other block, before the stacked unit was widened) is in docs/design-notes.md.
