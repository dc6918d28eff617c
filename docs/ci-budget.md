# CI budget: CPU time of every run of the sign-off

The budget (design review R10): the whole `signoff run` of every configuration, faults included, at most 200
CPU-minutes as the CI run measures them; the modulator at most 20 a corner, settle at most 3, every other bench at
most 2 a corner, a mismatch block run at most 0.5 a sample.

Measured in a run of .ci/run on a clean clone of commit 0a3d739 beside the shared folder, with an empty HOME and
CI=true, on this project's eight-core machine, 2026-12-20 (the whole .ci/run took about 17 minutes: its
`signoff run signoff/baciq.toml` ended SIGNOFF OPEN, spec 738 s, faults 55 s, with 1 of 1 faults caught). Generated
by `python3 -m baciq.cpu_table build/signoff/baciq` in that clone, and copied here: each run's time is its folder's
wall time (signoff runs one ngspice thread a run, one run a core), read from the folder's file times, as the decks
print no elapsed time; the first row of the fault is its own folder's log, which spans the fault's build and runs.

**The sum is not the budget's figure.** The four modulator runs stop part-way on 'timestep too small' (tt after
3.135 us, ss_cold 1.481 us, ss_hot 1.888 us, ff_hot 2.135 us of 18.07 us; docs/notes/modulator-timestep-too-small.md),
so their minutes are those of 50, 23, 30 and 34 of 289 cycles. At their rates (14.7-18.6 s a cycle) whole runs would
take about 70-90 CPU-minutes each, 280-360 for the four, beyond the budget of 200 on their own and beyond the 20 a
corner of the plan (docs/notes/modulator-run-time.md). Every other run is within its share: settle 1.1-1.3, clkgen
2.0-2.2 (at its share of 2), cmp 0.9-1.1, ota_stb 0.3-0.9, the mismatch runs 0.01-0.06 a sample.

| run | CPU-minutes |
|---|---|
| faults/ota1_small_miller | 0.89 |
| faults/ota1_small_miller/run/spec/ota_stb/ff_hot | 0.52 |
| faults/ota1_small_miller/run/spec/ota_stb/ss_cold | 0.87 |
| faults/ota1_small_miller/run/spec/ota_stb/ss_hot | 0.32 |
| faults/ota1_small_miller/run/spec/ota_stb/tt | 0.70 |
| spec/capmm/tt_sample_1 | 0.01 |
| spec/capmm/tt_sample_2 | 0.01 |
| spec/capmm/tt_sample_3 | 0.01 |
| spec/capmm/tt_sample_4 | 0.01 |
| spec/capmm/tt_sample_5 | 0.01 |
| spec/capmm/tt_sample_6 | 0.01 |
| spec/capmm/tt_sample_7 | 0.01 |
| spec/capmm/tt_sample_8 | 0.01 |
| spec/clkgen/ff_hot | 1.98 |
| spec/clkgen/ss_cold | 2.19 |
| spec/clkgen/ss_hot | 2.03 |
| spec/clkgen/tt | 2.15 |
| spec/cmp/ff_hot | 0.89 |
| spec/cmp/ss_cold | 1.06 |
| spec/cmp/ss_hot | 0.93 |
| spec/cmp/tt | 0.93 |
| spec/cmpos/tt_sample_1 | 0.05 |
| spec/cmpos/tt_sample_2 | 0.06 |
| spec/cmpos/tt_sample_3 | 0.06 |
| spec/cmpos/tt_sample_4 | 0.05 |
| spec/cmpos/tt_sample_5 | 0.06 |
| spec/cmpos/tt_sample_6 | 0.06 |
| spec/cmpos/tt_sample_7 | 0.05 |
| spec/cmpos/tt_sample_8 | 0.05 |
| spec/iqcap/tt_sample_1 | 0.03 |
| spec/iqcap/tt_sample_2 | 0.02 |
| spec/iqcap/tt_sample_3 | 0.02 |
| spec/iqcap/tt_sample_4 | 0.02 |
| spec/iqcap/tt_sample_5 | 0.02 |
| spec/iqcap/tt_sample_6 | 0.02 |
| spec/iqcap/tt_sample_7 | 0.02 |
| spec/iqcap/tt_sample_8 | 0.03 |
| spec/modulator/ff_hot | 8.34 |
| spec/modulator/ss_cold | 7.29 |
| spec/modulator/ss_hot | 8.03 |
| spec/modulator/tt | 12.30 |
| spec/ota_stb/ff_hot | 0.52 |
| spec/ota_stb/ss_cold | 0.87 |
| spec/ota_stb/ss_hot | 0.33 |
| spec/ota_stb/tt | 0.71 |
| spec/otaos/tt_sample_1 | 0.01 |
| spec/otaos/tt_sample_2 | 0.02 |
| spec/otaos/tt_sample_3 | 0.02 |
| spec/otaos/tt_sample_4 | 0.01 |
| spec/otaos/tt_sample_5 | 0.02 |
| spec/otaos/tt_sample_6 | 0.02 |
| spec/otaos/tt_sample_7 | 0.02 |
| spec/otaos/tt_sample_8 | 0.01 |
| spec/settle/ff_hot | 1.30 |
| spec/settle/ss_cold | 1.29 |
| spec/settle/ss_hot | 1.08 |
| spec/settle/tt | 1.16 |
| sum of 57 runs | 59.5 |
