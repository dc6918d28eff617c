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

**Fix.** A tail in two steps (schematic xschem/baciq_cmp, 2026-12-20). MT, the clock switch, is now weak
(1u/0.26u): while x1, x2 charge it holds the input pair (now 16u/0.26u) at low overdrive, so the gain ahead of the
latch stays high at ff_hot. A strong tail MS (8u/0.13u) joins once x1 or x2 passes an NMOS threshold: MG1, MG2
(0.5u/0.13u, gates on x1, x2) pull its gate g2 low, and MGP (0.5u/0.13u, gate CLK) holds g2 at VDD in reset, so
nothing draws current between decisions. The latch then regenerates on the full current, which keeps ss_cold and
ss_hot in time; MS is common to both sides, so its own spread and the moment it joins move no offset. Four devices
more (25 to 29); no port changes, no bias from outside.

Figures (schematic, 2026-12-20):

| run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cmpos, 8 samples: worst abs offset | 4.16 mV | 3.91 mV | 3.91 mV | 5.97 mV |
| cmpos, 8 samples: sigma of the signed offset | 3.04 mV | 2.39 mV | 2.65 mV | 3.90 mV |
| cmp: delay at 1 mV (limit 2 ns) | 1.01 ns | 1.60 ns | 1.62 ns | 0.72 ns |
| cmp: supply current at 16 MHz | 6.3 uA | 3.7 uA | 4.4 uA | 11.7 uA |
| cmp: kickback, differential / common mode | 21 / 168 mV | 13 / 93 mV | 14 / 100 mV | 28 / 252 mV |

cmp_offset and cmp_delay are met on the schematic (cmpos run: 97 s of CPU for the 32 samples). The supply current,
7.6 uW at tt, is inside the plan's 0.05 mW a comparator. The kickback (2 kOhm source, no load capacitance: an upper
bound) grew in the differential from 11 to 21 mV at tt. The input capacitance at INP (an .ac scratch bench, tt) is
19 fF in reset and 54 fF in a decided state, against 7.5 and 13 fF before: above the 20 fF that the ota_stb bench
assumes on each OTA2 output while the comparator decides, about equal to it in reset.

Scratch variants on the way (sigma over 16 seeds at ff_hot, delay at ss_cold; build/h6, not kept):

| variant | sigma ff_hot | delay ss_cold |
|---|---|---|
| pair 12u/0.26u, tail mirrored from an always-on reference (rhigh or a long NMOS into a PMOS diode), 24u/0.26u + switch | 4.7 mV | 5.6 ns |
| pair 12u/0.26u, two-step tail, MT 1u/0.26u | 5.9 mV | 1.48 ns |
| pair 12u/0.26u, two-step tail, MT 0.5u/0.26u, MS joined by y1, y2 instead of x1, x2 | 4.7 mV | 2.61 ns |
| pair 16u/0.4u, two-step tail, MT 0.5u/0.26u | 3.6 mV | 2.28 ns |
| pair 16u/0.4u, two-step tail, MT 0.7u/0.26u | (not run) | 1.99 ns |

The mirrored tail fails at ss_cold for want of headroom: at 1.08 V the stack of the input pair, the cross-coupled
PMOS and NMOS needs the tail node near VDD, and a bias device in series with the switch takes 0.2-0.3 V from it.
Open: the ff_hot sigma is 3.9 mV over 8 seeds (3.6-4.7 mV over 16 in the scratch variants), not yet the 3 mV aimed at;
a longer pair (16u/0.4u) brings it toward 3.6 mV only with a tail too weak for ss_cold. The ota_stb bench's 20 fF load
and OTA2's settling with the new input capacitance are not yet checked again.
