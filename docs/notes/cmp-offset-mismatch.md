# Comparator: offset of up to 26 mV under the kit's mismatch models, against a 10 mV budget

**Seen.** Bench cmpos (schematic, `signoff sim` with 8 samples at each corner, 2026-12-20) on baciq_cmp as built
(input pair 8u/0.13u, tail 8u/0.13u): the input-referred offset of the 8 fixed seeds was

| corner | seeds 1-8 (mV) | worst abs |
|---|---|---|
| tt | 10.41 -6.78 -2.91 12.47 18.91 2.16 7.16 -10.91 | 18.9 |
| ss_cold | 2.59 -1.22 -6.66 5.09 8.47 0.72 7.53 -4.59 | 8.5 |
| ss_hot | 5.16 -2.84 -4.97 8.03 12.97 0.97 7.22 -7.03 | 13.0 |
| ff_hot | 15.91 -11.78 -0.66 19.91 26.41 4.97 7.16 -16.34 | 26.4 |

The row cmp_offset (at most 10 mV, every sample, every corner) is missed in 10 of the 32 samples. The nominal
offset is 0.03 mV (the search's resolution) at every corner. The schematic's note of a 10 mV sigma at tt was of this
order; the budget (python3 -m baciq.offset_budget) is 10 mV on the worst sample.

**Cause.** The tail is a switch (8u/0.13u with its gate at 0): while CLK is high it pulls the tail node near VDD,
and the input pair, with its gates at 0.25 V, runs at a source-gate voltage of 0.8-1.1 V, deep in strong inversion,
worst at ff_hot (1.32 V). Its gm/I is low, so the integration phase before the cross-coupled pairs take over has a
gain of about gm/I x |Vtp| (an estimate, not measured: between 1 and 2), and the latch devices' spread reaches the
input nearly undivided. With minimum lengths, the kit's length spread (2 nm a device, not scaled by area) adds a
current mismatch of about 1.5% a device. Splitting the draw by device group (mm_ok = 0 on the rest; scratch runs,
ff_hot, 16 samples, input pair 32u/0.26u, tail 2u/0.13u): input pair 2.3 mV sigma, cross-coupled pairs M3-M6 4.8 mV,
everything else 0.5 mV.

**Tried (scratch copies of the cell, not committed; sigma over 16-24 seeds at ff_hot; delay from the cmp bench at
ss_cold, limit 2 ns):**

| input pair | tail | latch M3/M4, M5/M6 | sigma ff_hot | worst of the seeds | delay ss_cold |
|---|---|---|---|---|---|
| 8u/0.13u (as built) | 8u/0.13u | 2u/0.13u, 2u/0.2u | 14.7 mV (24) | 32 (search end) | 0.90 ns |
| 16u/0.26u | 8u/0.13u | as built | 9.1 mV (24) | 21.2 | 0.99 ns |
| 32u/0.26u | 8u/0.13u | as built | 7.1 mV (24) | 15.7 | 1.05 ns |
| 32u/0.26u | 2u/0.13u | as built | 5.4 mV (24) | 11.2 | 1.44 ns |
| 32u/0.26u | 2u/0.13u | 4u/0.26u, 4u/0.4u | 5.0 mV (24) | 13.9 | 1.69 ns |
| 16u/0.26u | 1.5u/0.26u | as built | 4.4 mV (23; one run stopped on 'timestep too small') | 9.0 | 1.62 ns |
| 16u/0.26u | 1u/0.26u | as built | 3.8 mV (16) | 7.5 | 1.91 ns |

Resizing the input pair alone (rows 2-3) leaves the ff_hot sigma at 7-9 mV: a pair sized so that every one of the
32 samples meets 10 mV with any margin needs a sigma near 3 mV. Only a weaker tail lowers the pair's overdrive
enough, and it costs delay at ss_cold (1.91 ns at a 3.8 mV sigma, against the 2 ns of cmp_delay). The input
capacitance also grows (32u/0.26u is about 8 um2 of gate, several times the 20 fF that the ota_stb bench assumes
on each OTA2 output).

**Fix.** Not made: baciq_cmp is unchanged, and cmp_offset fails. A fix that holds at every corner needs a tail
current that does not follow the corner (a biased tail from the bias block, or a pre-amplifier ahead of the
StrongARM), with the input pair sized for about 3 mV sigma (16u/0.26u or larger) and OTA2's output load and
cmp_delay checked again. Note for comparisons: the kit's MOS mismatch model draws different values for the same
seed when ng changes between odd and even (its subcircuit takes another branch), so two sizings are compared by
their sigma over many seeds, not seed by seed.
