# Baciq

Baciq is a second-order complex bandpass switched-capacitor delta-sigma modulator on IHP SG13G2. It is the converter
of a low-IF WLAN/Bluetooth receiver: a 16 MHz clock, a 500 kHz band centred at fs/4 = 4 MHz, NTF (z - j)^2, one-bit
I and Q streams, 1.2 V (1.08-1.32 V), -40 to 85 C, 0.4 V differential full scale. Its technique is I/Q path
swapping. Two identical halves trade the I and Q roles every sample through MOS multiplexers, with the feedback
polarity chopped each sample, and the sequencer de-swaps their decisions. No I path crosses a Q path, and
half-to-half mismatch moves out of band. The technique follows "Complex Bandpass Delta-Sigma AD Modulator
Architecture without I, Q-Path Crossing Layout" (H. San et al., IEICE Transactions on Fundamentals, vol. E89-A,
no. 4, 2006), sections 4 and 5.

```
INIP/ININ --[C_inI 0.5p, straight, trim tied at code 8]--+         +-- half A: A1 (C_out/C_CP exchange, DAC1) -> A2 (exchange, DAC2) -> CMP_A --+
                                                          +-MUX(SEL)-+                                                                            +-> SEQ: de-swap -> OUTI OUTQ
INQP/INQN --[C_inQ 0.5p, crossed, TRIM3..0 array]--------+         +-- half B: B1 .................................................... CMP_B --+
CLK -> CLKGEN (phases, retimed selects, drivers) <- SEQ (SEL SIGA SIGB EXC SHORT) <- TEST1..0, RSTN
IBIAS -> BIAS (wide-swing cascoded mirrors) -> four OTAs;   VREFP VREFN VCMI VCMX VCMO: bench references
```

## Results

Figures of the schematic (transistor runs, one ngspice thread each), of the drawn first stage's extraction where
named, of the real-number model, and of the reference loop (Python). "The CI run" is a run of .ci/run on a clean
clone beside the shared folder, with an empty HOME (`signoff run` of signoff/baciq.toml, every bench at tt,
ss_cold, ss_hot and ff_hot, 8 mismatch samples where a row asks, and the planted faults; and of
signoff/baciq_fe.toml, the drawn first stage): commit 1ffa1c6, 2026-12-21 23:46 to 2026-12-22 01:00 UTC, about 73
minutes on this project's eight-core machine, exit 0 (signoff/baciq.toml SIGNOFF OPEN with only model_sndr failing,
signoff/baciq_fe.toml SIGNOFF PASS); the four whole modulator runs took 70.2 (tt), 70.3 (ss_cold), 70.7 (ff_hot)
and 71.5 (ss_hot) CPU-minutes, and the whole sign-off 355 CPU-minutes (docs/ci-budget.md lists every run; the
unchanged clock generator, comparator and flow runs took about twice their time in the CI run of c583533: the
machine). signoff/pending lists every row not met or not built;
docs/datasheet.md has the full table.

| figure | limit | value | run, corner, source |
|---|---|---|---|
| transistor modulator SNDR, -6 dBFS tone at 4.125 MHz, 288 cycles, last 256 analysed (function_tt) | >= 40 dB | 50.13 dB at tt | modulator, schematic, the CI run |
| transistor modulator tone | (-6 dBFS applied) | -8.145 dBFS at tt (-8.135 to -8.145 dBFS at the four corners) | same run |
| supply power, VDD through the pad's 0.5 Ohm, analysed samples (power) | <= 4.5 mW | 2.95 mW at tt (2.30 mW ss_cold, 2.44 mW ss_hot, 3.63 mW ff_hot); references 11.3 uA each, bias pin 3.9 uW | same run |
| modulator SNDR at every corner (function) | >= 40 dB | 50.13 dB tt, 52.52 dB ss_cold, 53.32 dB ss_hot, 49.46 dB ff_hot (one 256-sample record a corner: such a record's figure spreads by several dB, docs/notes/modulator-record-sensitivity.md) | modulator, schematic, same run |
| modulator run time, one thread | <= 20 CPU-minutes a corner (plan) | 70.2-71.5 CPU-minutes a whole run (51.3-53.1 in the CI run of c583533 and 98.3-101.7 in that of 3813a4b: unchanged benches' times move by factors of two between runs, the machine; at tt, the OTA before and after that CI run's commit side by side: 73.8 and 74.3 minutes, docs/notes/ota-phi1-rz-supply.md; the step guard takes about 23% more Newton iterations) | the CI run (docs/ci-budget.md, docs/notes/modulator-run-time.md); missed |
| drawn first stage: drc, lvs, pex; area | 0 errors, match | 0 errors, match; 603.4 x 388.7 um, 234,537 um2 | signoff run of signoff/baciq_fe.toml, extracted, 2026-12-21, and the CI run |
| first-stage settling on the extraction (settle_fe), sigma = -1 step, 0.367 V differential, OTA1's outputs inside their 0.14-0.36 V window | <= 0.1% | 0.013% tt, 0.0086% ss_cold, 0.0080% ss_hot, 0.060% ff_hot | settle_fe, extracted, signoff run of signoff/baciq_fe.toml, 2026-12-21, and the CI run (docs/notes/layout-fe-settling.md) |
| trim on the drawn first stage: Q/I path gain - 1 at codes 0 and 15, each step (trim_span_low, trim_span_high, trim_step_max, trim_step_min) | <= -3% and >= +3%; steps 0.3-0.5% (0.4% within a quarter) | -3.83% and +3.31% at tt (-3.77 to -3.91%, +3.26 to +3.37% over the corners); steps 0.455-0.480% at tt, 0.449-0.490% over the corners, coarser than the specification's 0.4% and not all equal; code 8 -0.036% | trim_fe, extracted, same run (docs/notes/layout-trim-off-bits.md) |
| OTA phase margin, DM, both phases (ota_pm; the project's row ota_pm_ff_cold_hv at ff, 1.32 V, -40 C) | >= 55 deg | 64.4 deg at tt; 62.9 deg at ff_hot, the worst of four corners (OTA1 in Phi1); 58.8 deg at ff, 1.32 V, -40 C with bcs passives, the worst of the crossings of supply and temperature and of the crossed corners run with the OTAs as they stand | ota_stb, schematic, the CI run; make ota-crossings and ota_stb at the crossed corners, signoff sim, 2026-12-21 (docs/notes/crossed-corners.md) |
| OTA phase margin, CM (ota_cm_pm) | >= 55 deg | 99.8 deg at tt; 95.6 deg at ss_cold, the worst | ota_stb, the CI run |
| first-stage settling, sigma = -1 step, 0.367 V differential, OTA1's outputs inside their window (settling) | <= 0.1% extracted | 0.016% at tt; 0.043% at ss_hot, the worst of four corners | settle, schematic, the CI run; not extracted |
| select gap (project's row) | >= 1 ns | 1.64 ns at tt; 1.36 ns at ff_hot, the worst | clkgen, schematic, the CI run |
| comparator decision at 1 mV (project's row) | <= 2 ns | 1.01 ns at tt; 1.62 ns at ss_hot, the worst | cmp, schematic, the CI run |
| comparator offset, worst of 8 mismatch samples (project's row) | <= 10 mV | 5.97 mV at ff_hot; 4.2 mV at tt | cmpos, schematic, the CI run (8 samples a corner) |
| trim steps to spare, worst of 8 samples (project's row) | >= 1 | 7 (code 8 best in every sample; pre-trim I/Q error -0.041 to +0.069%) | iqcap, schematic, the CI run |
| first stage's cubic error, -3f product of a -6 dBFS complex tone | (none; for the model) | -125 dBc at tt (at the simulator's accuracy); -90 dBc at ss_cold, the worst of four corners | cubic, schematic (signoff sim, 2026-12-20, before the OTAs' triode Miller zero; now `make cubic`) |
| SNDR at -6 dBFS, worst record (model_sndr) | >= 56 dB, model | 51.67 dB tt, 51.99 ss_cold, 51.25 ss_hot, 50.82 dB ff_hot (the worst); best of three recorded attempts 52.05 dB (reference loop) | model bench, nominal at each corner, the CI run; missed after three attempts (docs/notes/model-sndr-search.md) |
| image rejection after trim, worst of 8 mismatch samples (model_image) | >= 54 dB, model | 68.46 dB tt; 66.00 ss_cold (the worst), 66.96 ss_hot, 66.29 dB ff_hot; the trim search keeps code 8 in every sample | model bench, 8 samples at each corner, the CI run |
| image rejection before trim (model_image_untrimmed, stretch) | (printed) | 66.00-77.82 dB over the samples and corners (equal to the trimmed figure: code 8 is the search's choice in every sample) | same runs |
| image rejection after trim reaches 60 dB (model_image_60, stretch) | >= 60 dB | 66.00 dB worst | same runs |
| swapped loop's SNDR over the frozen loop's, Table 1 mismatches (model_swap_advantage, stretch) | >= 6 dB | 4.01 dB tt, 4.31 ss_cold, 3.86 ss_hot, 4.25 dB ff_hot: missed (stretch) | model bench, nominal, the CI run |
| tone, model (model_tone) and its agreement with the transistor run (goal tone_agreement_db) | <= 0.5 dB apart at tt | -8.189 dBFS against -8.145 dBFS: 0.044 dB | model bench and modulator at tt, the CI run |
| model's tone at the designed gain (project's row model_gain; its capacitor-slip fault) | -8.21 dBFS +- 0.5 dB at tt | -8.189 dBFS; half A's DAC1 side typed 16.42 um for 14.62 um reads -9.13 dBFS and is caught | model bench at tt; the fault tests/faults/model_dac1_side.patch |
| sequencer logic bench and reset test (logic_bench, logic_reset) | 0 failures, 0 unknown outputs | 0 of 49,152 checks failed and 0 unknown outputs, on the RTL and on the cell netlist; both sequencer faults caught | logic (Icarus), the CI run |
| sequencer through the kit's OpenROAD flow, slow and fast corners, 5% derate (flow_*) | 0 violations, slack >= 0 | 0 violations; setup slack 14.71 ns (slow), hold slack 0.206 ns (fast); 38 cells | flow (ORFS, ihp-sg13g2), the CI run |
| idle channel (TEST 11): largest in-band tone (project's row idle_tone) | <= -60 dBFS | -62.77 dBFS | make testmodes, transistor modulator, schematic, tt, 2026-12-21, before the trim's off-bit ties (docs/notes/test-modes.md) |
| frozen roles with a DC input (TEST 01, 10): each half's gain and offset read back | gain a1/b1 = 0.775 | half A 0.781, half B 0.766; offsets 0 and 0.004 full scale | same runs |
| comparator offset budget | | 10 mV (10 mV costs 0.6 dB of the worst record, 15 mV 1.6 dB) | python3 -m baciq.offset_budget (the swapped loop with offsets added, 12 records) |

The spectrum of OUTI + j OUTQ at tt in the CI run (50.13 dB; the last 256 of 288 samples, periodic Hann window;
schematic; drawn by python3 -m baciq.post_modulator in the CI run and copied here): the tone at +4.125 MHz, the
noise shaped to a notch at +4 MHz, the in-band error at the band's edges. Beside it ff_hot (49.46 dB), the worst
corner of that run.

![Spectrum of the transistor modulator at tt](docs/modulator_spectrum_tt.png)
![Spectrum of the transistor modulator at ff_hot, the worst corner](docs/modulator_spectrum_worst.png)

Whole runs finish at every corner since the deck holds ngspice's time step short in the windows around each clock
edge: ngspice cannot recover from one failed Newton attempt with the kit's OSDI transistors (it retries from the
failed iterate), and the attempts that failed were steps of 0.2 ns or more across edges that its step control had
not foreseen (docs/notes/modulator-timestep-too-small.md). The first stage is drawn as a first cut (layout/baciq_fe.py,
docs/baciq_fe_layout.png): drc clean, lvs matched, no I input shape over a Q input shape; on its extraction the
first integrator settles within 0.1% at every corner, once the CMFB control nets were guarded from the CMFBs'
switched plates (docs/notes/layout-fe-settling.md), and its trim spans -3.8% to +3.3% in steps of 0.45-0.49%
with each off bit's units held on VSS and every trim unit drawn alike (docs/notes/layout-trim-off-bits.md); the
modulator still runs the schematic. The crossed
corners (slow at high supply, fast at low supply, passives against transistors) were run once for every block's
short bench with the blocks of 2026-12-20, and no block failed; the OTAs' loops as they stand were run again at
those corners and at every crossing of supply and temperature with tt, ss and ff transistors (`make
ota-crossings`), and hold 58.8 deg at worst (docs/notes/crossed-corners.md).

The real-number model (model/: the swapped loop charge by charge, closed by the project's own sequencer RTL, in
Icarus) takes its parameters from short block runs at its corner and mismatch sample (benches/model_*.sp: OTA gain,
output range and settling, every capacitor of both halves with sizes read from the design's level files, the input
paths at every trim code, offsets, a .noise estimate, a cubic term) and gives the Python reference loop's streams
sample for sample with ideal parts (tests/test_model_equivalence.py). Its curves at tt (mismatch sample 1; `make
model-curves`): SNDR against input amplitude, and image rejection against the trim code.

![SNDR against input amplitude, model](docs/model_sndr_amplitude.png)
![Image rejection against trim code, model](docs/model_image_code.png)

## Two commands

    make modulator    # the transistor modulator at the typical corner: its figures, then its spectrum
    make test         # the Python tests, then the whole sign-off of both configurations in signoff/

`make modulator` builds the netlists and runs `signoff sim signoff/baciq.toml modulator --corner tt`. It prints
sndr_db, tone_dbfs and power_mw (VDD through the pad's 0.5 Ohm), with the reference currents and the bias pin's power
beside them, and leaves the spectrum as spectrum.png and spectrum.txt in build/modulator_tt/spec/modulator/tt. One
run took 70.2 CPU-minutes on one thread at tt in the CI run of 1ffa1c6 (51.5 in that of c583533 and 100.4 in that of
3813a4b: unchanged benches' times move by factors of two between runs). Other make targets: `make cubic` (the first stage's
cubic error at four corners), `make crossed` (every block's short bench at the crossed corners), `make ota-crossings` (ota_stb at every
crossing of supply and temperature),
`make modulator-reltol` (the modulator at tt with reltol 1e-4, the check of the deck's tolerance: not run yet),
`make layout` (the drawn first stage's GDS, its LVS schematic and the crossing check; part of `make`),
`make testmodes` (the transistor modulator in TEST 11, 01 and 10: idle channel and each half's DC gain and offset;
three whole runs, docs/notes/test-modes.md), `make model-curves` (the model's curves above), `make flow` (the
sequencer through the kit's OpenROAD flow into build/flow) and `make logic` (its reset test and logic bench).

`make test` is what CI calls (.ci/run). It needs `signoff`, the project's tested sign-off command, which is
installed on the machine (`signoff help`). Only a last line of SIGNOFF PASS is signed off. Until every row is met,
`signoff run` ends SIGNOFF OPEN: everything that failed is on the list of open items, signoff/pending, which CI
prints. The project's limits are the specification's, locked in signoff/baciq.limits.toml (an equal copy of the
lock, never edited).

Tools used: ngspice 45, xschem, Yosys (read_slang), Icarus Verilog, OpenROAD-flow-scripts ($FLOW_HOME, platform
ihp-sg13g2), KLayout's Python module ($PYTHON_EXE), Python 3.11 with numpy and scipy (pytest and matplotlib for the
tests and plots), and the IHP SG13G2 kit under $PDK_ROOT.

## The loop

Reference loop (conventional, cross-coupled), in full-scale units (0 dBFS is a complex tone of amplitude 1):

    x1(n+1) = j [ x1(n) + a1 u(n) - b1 v(n) ]
    x2(n+1) = j [ x2(n) + a2 x1(n) - b2 v(n) ]        v(n) = sgn Re x2(n) + j sgn Im x2(n)

The swapped loop is the circuit. Each half updates from its own state and its own comparator: h(n+1) = sigma_h(n)
[bracket], with sigma = +1 in the I role and -1 in the Q role. Every charge that enters a half's summing node takes
that half's sigma: the carried state, the input (the Q input capacitors are wired crossed), the DAC, and in stage 2
the sample of x1. python/baciq/loops.py writes both loops, the swapped one charge by charge with every sign as the
circuit applies it, and tests/test_loops.py shows that they give identical streams.

Coefficient search (`python3 -m baciq.search`, about 15 minutes on one core; result in python/baciq/coefficients.toml,
reference loop). Its records: states clipped at +-1.0 full scale; 16,384-sample records; four tone bins, one of them
48 kHz above 4 MHz; three phases; the noise budget; a +-3% coefficient spread. It admits only points that convert a
sustained 0 dBFS tone without overload.

| figure | value |
|---|---|
| chosen point | a1/b1 = 0.775, b2/(2 a2 b1) = 1.0 |
| scale | a1 = 0.18, b1 = 0.232, a2 = 0.705, b2 = 0.327 |
| worst-record SNDR at -6 dBFS | 52.05 dB (SQNR 51.86 dB), against the model row's 56 dB: the row's first recorded attempt toward out-of-reach |
| maximum stable amplitude | 0.0 dBFS (+0.5 dBFS overloads a record) |
| recovery to within 1 dB of its SNDR | 184 samples after a 0 dBFS burst, 212 after +3 dBFS |
| capacitor ratios | C_in 0.5 pF, C_out = C_CP 2.78 pF, C_D1 0.323 pF, C_out2 0.5 pF, C_a2 0.352 pF, C_D2 0.082 pF |

## Blocks

| block | file | what it is |
|---|---|---|
| OTA1, OTA2 | xschem/baciq_ota1.sch, baciq_ota2.sch | fully differential two-stage Miller OTAs: NMOS input pair folded into PMOS cascodes, PMOS common-source second stage with a Miller capacitor and a triode-NMOS zero (OTA1's gated from a diode replica on its output, so that it follows the transistors and not the supply; OTA2's from VDD), switched-capacitor CMFB on the output and on the first stage |
| CMP | xschem/baciq_cmp.sch | StrongARM latch with PMOS inputs (16u/0.26u), a weak clocked tail with a strong one that joins on regeneration (offset within 10 mV over mismatch), and an SR latch |
| SW | xschem/baciq_tg.sch | the unit transmission gate (NMOS 1u, PMOS 2u, L 0.13u); instances scale it with m |
| BIAS | xschem/baciq_bias.sch | wide-swing cascoded mirrors from the 10 uA bench current |
| CLKGEN | xschem/baciq_clkgen.sch (and baciq_g_half, baciq_g_latch, baciq_g_latchb) | non-overlapping phases from gate delays (318 transistors, no resistor or capacitor), the retiming latches of every select, the exchange and sign decoding, one complex gate and an inverter a switch pair |
| TRIM | xschem/baciq_trim.sch | binary array of 2.14 fF cap_cmim units on the Q input capacitors, an off bit's units held on VSS (code 0-15: -3.40% to +2.98% of C_inI on the schematic, 0.425% a step, bench iqcap at tt; drawn, -3.83% to +3.31% at tt, bench trim_fe, in steps of 0.455-0.480% that are coarser than the specification's 0.4% and not all equal) |
| stage | spice/baciq_stage.spice | the switched-capacitor network around one OTA: the C_out/C_CP exchange and the one-bit DAC |
| FE | spice/baciq_fe.spice | input capacitors fixed to I and Q, the input multiplexer, stage 1 of both halves |
| FE layout | layout/baciq_fe.py | the first stage drawn with the kit's PCells and plain shapes (first cut): half A above the centre line, half B its mirror, I inputs from the top and Q from the bottom; layout/crossing_check.py traces the input nets on the GDS and fails on any I shape over a Q shape; signoff/baciq_fe.toml signs it off (drc, lvs, pex, settle_fe and trim_fe on the extraction) |
| BE | spice/baciq_be.spice | stage 2 of both halves and the comparators |
| MOD | spice/baciq_mod.spice | the whole modulator with the ports of the architecture's section 3 (plus RSTN), and its 500 pF MOS supply decoupling |
| SEQ | rtl/baciq_seq.sv | the swap and chop sequencer (four flip-flops), its TEST decode and the de-swap; `make seq` synthesises it with Yosys to the kit's cells (flow/synth.tcl) and writes the cell netlist as SPICE (flow/netlist_spice.py), which the modulator deck runs; flow/run_flow.sh takes it through the kit's stock OpenROAD flow (flow/config.mk, flow/baciq_seq.sdc) |
| model | model/baciq_analog.sv, baciq_model.sv, tb_model.sv | the real-number model of the analog loop (both halves and stages, the exchange, the multiplexer, the chopped DAC, finite gain, settling, output range, offsets, noise, cubic term), closed by rtl/baciq_seq.sv; python/baciq/model_sim.py runs it in Icarus, model_blocks.py takes its parameters from block runs, model_bench.py measures (SNDR, tone, image and the tester's trim search in image.py, swap advantage) |

Benches (benches/, plain ngspice decks run by `signoff sim`): modulator, settle, settle_fe and trim_fe (the drawn first stage), ota_stb, clkgen, cmp, and the
mismatch block runs iqcap, capmm, cmpos, otaos (8 fixed seeds a corner); cubic (`make cubic`); the model's block
runs model_caps, model_ota, model_net, model_cmp; the sequencer's Icarus benches in benches/logic/. Design
failures met on the way, with cause and fix, are in docs/notes/; the review table is docs/review.md; the datasheet
is docs/datasheet.md.

## What is not met or not built yet

model_sndr misses 56 dB after three recorded attempts (best 52.05 dB: this second-order one-bit loop does not reach
it); the modulator does not yet run on the drawn first stage's extraction, and the first stage's layout is a first cut (whole capacitors, no shields, long summing-node
wiring); the modulator's run time (70-71 CPU-minutes a corner in the CI run of 1ffa1c6, 51-53 in that of c583533) is
two and a half to three and a half times its plan. Each stands in
signoff/pending with its reason and figure, with the project's own open cases (the model's settling formula, its
cubic term at ss_cold, the image rows' blindness to the layout, the tolerance check).
