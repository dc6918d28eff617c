# Baciq review table

Each finding of the architecture's design review (DR1-DR14), and each case of the second review of the plan, with the
test or run that answers it and its state: met, missed (with its figure) or pending (with its reason). A figure names
the run that made it and whether it comes from the model, the schematic or an extracted layout. What is pending here
also stands in signoff/pending where it concerns a row of the specification.

## Design review of the architecture

| finding | answered by | state |
|---|---|---|
| DR1 sigma-on-every-charge | tests/test_loops.py: the swapped loop written charge by charge (input crossed for Q, sigma on the carried state, the DAC and the stage-2 sample) equals the reference loop sample for sample; the planted error (sigma only on the carried charge) does not match and puts the tone at the image. Transistor run: `make modulator` (schematic, tt), tone at +4.125 MHz. | met: in the model (tests/test_loops.py) and in the transistor modulator at tt, tone at +4.125 MHz, 48.98 dB SNDR, noise notch at +4 MHz (signoff sim of benches/modulator.sp at tt, 2026-12-20, post-processed by python3 -m baciq.post_modulator; schematic) |
| DR2 deswap-timing | tests/test_loops.py: de-swapping with the previous sample's SEL fails; rtl/baciq_seq.sv de-swaps on CLK's falling edge with the SEL of the sample that the decision belongs to. The logic bench against the Python reference streams (logic_bench row) is not built. | met in the model; logic bench pending (not built) |
| DR3 select-retiming | benches/clkgen.sp, project row select_gap (gap_ns >= 1 ns at every corner): every select is retimed by a latch open only while the switches it gates are off. | met on the schematic of the 318-transistor clock generator: 1.64 ns at tt, 1.36 ns at ff_hot, the least of the four corners (signoff sim clkgen at the four corners, 2026-12-20, docs/notes/clkgen-gate-delays.md); 1.36 ns also the least of six crossed corners (make crossed, 2026-12-20); no overlap, float or logic error at any of them |
| DR4 frozen-mode-controls | rtl/baciq_seq.sv: EXC toggles in every TEST code, SIGA and SIGB are separate and both 0 in 01/10; tests/test_loops.py: TEST 01 and 10 each equal the low-pass loop bit for bit and read a DC input back. The short transistor run in 01/10 with a DC input is not built. | met in the model; transistor run pending (not built) |
| DR5 settle-step | benches/settle.sp: one half's stage 1 with its loads, the sigma = -1 step through the exchange switches, both signs, read 25 ns after Phi2 starts against the circuit's own settled value at the end of the same, stretched Phi2 (one run, 250 ps maximum step, 24 warm-up periods so that the CMFB has settled: docs/notes/settle-one-run.md). | met on the schematic: 0.018% at tt, 0.047% at ss_hot, the worst of four corners (signoff sim settle, 2026-12-20, before the OTAs' triode Miller zero; the figures with it are in the CI run of docs/ci-budget.md); the held state before the step at ss_cold depends on the start-up (step 3% smaller to 7% larger than meant, same note); the extracted figure is pending with the drawn first stage (fe-layout) |
| DR6 measurement-window | python/baciq/spectrum.py (periodic Hann, tone bins k-1..k+1, noise bandwidth) and tests/test_spectrum.py: a known tone within 0.1 dB, a factor of 2 and a swapped I/Q caught, a non-periodic 256-sample ideal-loop record (median over 40 phases) within 2 dB of a long record, garbled inputs fail. | met |
| DR7 sqnr-headroom | `python3 -m baciq.search` (python/baciq/coefficients.toml): clipped states, four tone bins (one 48 kHz above 4 MHz), three phases, 16,384-sample records, the noise budget and a +-3% spread, admitting only points that convert a sustained 0 dBFS tone without overload. Best worst-record SNDR 52.05 dB at a1/b1 = 0.775, b2/(2 a2 b1) = 1 (reference loop, model arithmetic). | missed: 52.05 dB against the model row's 56 dB; first recorded attempt toward out-of-reach |
| DR8 overload-recovery | The search's burst records: the chosen point returns within 1 dB of its SNDR 184 samples after a 0 dBFS burst and 212 after +3 dBFS; states clip at +-1.0 full scale; maximum stable amplitude 0.0 dBFS (reference loop). | met in the reference loop; the model's case is pending with the model |
| DR9 exchange-noise | The search's noise figure counts every sampled capacitor, the exchange's 1/a1 among them: 72 - 10 log10(3.2 + 1/a1) dB under the -6 dBFS tone, 62.6 dB at a1 = 0.18 (an estimate). The model's terms from .noise are not built. | estimate in the search; model pending (not built) |
| DR10 ci-time | The modulator's run time measured in each CI run (docs/notes/modulator-run-time.md); the budget of the whole sign-off in CPU-minutes, run by run, in docs/ci-budget.md (R10). | missed: the first cut took 58-87 min a corner (125 min at tt in a later clean-clone run); the present circuit's runs take 16.4-20.4 s a cycle (about 80-100 min for a whole run), and none finishes yet |
| DR11 output-window | a1 = 0.18 and a2 = 0.705 put the -6 dBFS states' 99.9th percentile at 0.55 and 0.53 full scale (0.22 V differential); OTA DC gain at the window's edges (0.14/0.36 V) 61.8 dB at ss_hot, benches/ota_stb.sp. | states met; the plan's 72 dB gain budget missed (61.8-65.5 dB; no locked row) |
| DR12 dac-levels | spice/baciq_stage.spice: each DAC plate swaps between VREFP and VREFN every sample; no plate is ever parked at a mid level. | met (by construction, read in the netlist) |
| DR13 bias-headroom | xschem/baciq_bias.sch: wide-swing cascoded mirrors fed forward from IBIAS (no self-biased loop); each output 9.87-10.12 uA into an OTA's IBN at the four corners (hand run of the schematic). | met (hand run, schematic) |
| DR14 cmfb-start | benches/modulator.sp starts from uic (no DC operating point) with the OTAs' outputs, summing nodes and CMFB control nodes at their targets and every floating capacitor plate at its level, and analyses only after 32 cycles; benches/settle.sp starts from uic and runs 24 warm-up periods, printing how far the CMFB still moves (cmfb_drift_mv). | met at tt (the modulator converts from the first analysed sample); settle's CMFB moves 0.11-0.28 mV in its last warm-up period at the four corners (signoff sim settle, 2026-12-20) |

## Review of the first transistor circuit, and of the plan for the remaining work

Findings R1-R13 of the design review. Figures name their run; all are of the schematic unless named; the CI run is
the clean-clone run of .ci/run listed in docs/ci-budget.md.

| finding | answered by | state |
|---|---|---|
| R1 timestep-stops | Short decks that reach a stop, one kind of device or setting swapped at a time, and ff_hot and tt runs logged time point by time point to their stops (docs/notes/modulator-timestep-too-small.md): every stop is the run's first failed Newton attempt, on a step of 0.2 ns or more across an edge the truncation-error control had not foreseen (the clock's rising edge taken a tenth of a 2 ns step after its breakpoint; the start of Phi1 after the clock generator's slow non-overlap ramp; a comparator regenerating from a small input); one failure ends the run because ngspice retries from the failed iterate, which the kit's OSDI transistors take as their voltages. The deck's step guard (benches/modulator.sp) holds the step under about 105 ps from 1 ns before to 4.5 ns after each clock edge. Rows function and function_tt. | met: whole runs finish at every corner, 55.16 dB tt, 51.08 dB ss_cold, 55.56 dB ss_hot, 49.72 dB ff_hot (the CI run; signoff sim at each corner, 2026-12-20; schematic) |
| R2 run-time | The clock generator at 318 transistors (804 before; no rppd, no cap_cmim; docs/notes/clkgen-gate-delays.md), the sequencer at four flip-flops (198 transistors, 292 before), the modulator at about 1,220 PSP transistors (1,780 before); reltol 2e-3 (29% fewer iterations than 1e-3), chgtol 1e-15 (26% more than the default), the step guard (23% more); docs/notes/modulator-run-time.md. | missed: about 98-102 CPU-minutes a whole run at each corner (signoff sim, eight runs on the eight cores, 2026-12-20), against 20; the clock generator at 318 transistors is met (about 300 asked); listed (case-modulator-cpu) |
| R3 supply-reading | VDD through the pad's 0.5 Ohm (benches/modulator.sp) with 500 pF of MOS decoupling owned by the IP (spice/baciq_mod.spice); power_mw is that source's current over the analysed samples. | met: 2.88 mW at tt (2.24-3.51 mW over the corners), against 4.5 mW; the block runs at tt summed to about 2.9 mW (the CI run; schematic) |
| R4 power-tool-row | The power row is judged as any other: no 'tool:' row for it in signoff/pending, since the figure is the supply's own and positive. | done: power met at tt, no 'tool:' reason |
| R5 solver-tolerance | `make modulator-reltol` runs the deck at tt with reltol 1e-4 in place of its 2e-3 (build/modulator_reltol). | pending: not run yet (about three times the deck's CPU time, several hours on one thread); the deck's tolerance stands unchecked against it |
| R6 no-mismatch | Benches iqcap, capmm, cmpos, otaos with the kit's mismatch libraries, 8 fixed seeds at each corner, every unit its own instance (docs/notes/mismatch-draws.md); rows trim_cover (at least one trim step to spare) and cmp_offset (within 10 mV: python3 -m baciq.offset_budget, the swapped loop with comparator offsets added: +-10 mV keeps the worst record within 1 dB, 15 mV costs 1.6 dB), stretch rows printing the capacitor pairs' and OTA1's figures for the model. | met: trim_cover 7 steps to spare in all 32 samples (code 8 best in each); cmp_offset 5.97 mV worst (ff_hot) after the comparator's redesign, where the first comparator reached 26.4 mV; the CI run (8 samples a corner) |
| R7 drawn-block-sign-off | layout/baciq_fe.py draws the first stage with the kit's PCells and plain shapes (`make layout`; docs/baciq_fe_layout.png, docs/notes/layout-fe-first-cut.md); signoff/baciq_fe.toml (kind analog, the locked baciq_fe.limits.toml included) holds its drc, lvs and pex, the layout fault tests/faults/fe_missing_cap_via.patch (caught by lvs) and its one row, settle_fe on the extraction (benches/settle_fe.sp); layout/crossing_check.py traces the I and Q input nets on the GDS and finds no overlap, and tests/test_layout_crossing.py plants a crossing that it catches. | partly met: drc clean, lvs matched, pex run, fault caught, no crossing (signoff run of signoff/baciq_fe.toml, 2026-12-20); missed: settle_fe is not yet a valid measurement (its warm-up leaves the CMFB unsettled; 0.655% at ss_cold), the first cut's capacitors are whole devices (common centroid only along a row), no shields, 251-292 fF of wiring on the summing nodes and a 36-39 fF P/N difference on the input plates, and baciq_fe is not yet a cell of signoff/baciq.toml, so the modulator has not run on the extraction (signoff/pending: baciq_fe:spec:settle_fe, fe-layout) |
| R8 model-sndr-limit | The coefficient search is the first recorded attempt (52.05 dB, reference loop). | pending: the model is not built |
| R9 model-fault-target | | pending: the model and its fault are not built |
| R10 cpu-budget | docs/ci-budget.md lists every run of the CI run's `signoff run` of both configurations with its minutes (python3 -m baciq.cpu_table); the cubic bench left the configuration for `make cubic`; settle is one run at a 250 ps maximum step (R11), ota_stb six sweeps (docs/notes/ota-stb-run-time.md), clkgen four samples at a 1 ns maximum step. | missed: in the CI run the four whole modulator runs took 100-102 minutes each, everything else of signoff/baciq.toml 45.4 and the drawn first stage's configuration 24.1: 471 in all against 200; the modulator alone is past it (case-modulator-cpu in signoff/pending) |
| R11 settle-cost | benches/settle.sp: one transient with each step's Phi2 stretched, an explicit 250 ps maximum step (docs/notes/settle-one-run.md). | met: about 1 CPU-minute a corner (signoff sim settle, 2026-12-20; the CI run's figures in docs/ci-budget.md), against 3 |
| R12 trim-search | | pending: the model's trim search is not built; the iqcap bench prints the best code of every mismatch sample from the signed error |
| R13 image-blind-to-layout | | pending: the first stage is drawn (first cut), but the model that would take each input path's charge gain from its extraction is not built; the iqcap bench measures each input path through its real switches and trim array on the schematic |

## Second review of the plan

Two cases found by reading the plan and the specification; each was checked with the shortest run that shows it.

| case | in our words | answered by | state |
|---|---|---|---|
| cubic-image | A cubic error in the I and Q paths turns a complex tone at f into one at -3f. For 4.125 MHz that product aliases to 3.625 MHz, outside the 3.75-4.25 MHz band, so no SNDR row at 4.125 MHz sees it. A tone near 4 MHz puts its product in band. | benches/cubic.sp (signoff sim cubic at each of the four corners, schematic, 2026-12-20; `signoff run` does not run it, as no row uses it): one half's stage 1 with its real loads takes an input charge at four DC levels through its input switches; the odd part of its transfer gives the -3f product of a -6 dBFS complex tone at -125 dBc at tt, which is at the simulator's accuracy (nothing that four points resolve; the input gain a1 reads 0.175), and -90 dBc at ss_cold, the worst of the four corners. It is a DC measure: dynamic errors of the OTA in the loop are not in it. The coefficient search includes a tone 48 kHz above 4 MHz in its worst case. The model, when built, takes this bench's figure at its corner and includes a tone within 80 kHz of 4 MHz in model_sndr's worst case. | measured at tt on the schematic (no cubic error resolved); the model's part not built yet, listed in signoff/pending |
| full-scale-shrink | A search that keeps the best -6 dBFS figure can pick a1/b1 near 1.45, where the output needs 1.45 times the input and the one-bit streams can carry at most 4/pi. The modulator then overloads below 0 dBFS, and its "-6 dBFS" tone flatters the SNDR. | python/baciq/search.py admits only points that convert a sustained 0 dBFS tone without overload over the +-3% spread; the chosen point (a1/b1 = 0.775) keeps about 2.5 dB of margin at 0 dBFS. No admitted point reaches 56 dB, which is the 56 dB row's first recorded attempt. | fixed |
