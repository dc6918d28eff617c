# Baciq review table

Each finding of the architecture's design review (DR1-DR14), and each case of the second review of the plan, with the
test or run that answers it and its state: met, missed (with its figure) or pending (with its reason). A figure names
the run that made it and whether it comes from the model, the schematic or an extracted layout. What is pending here
also stands in signoff/pending where it concerns a row of the specification.

## Design review of the architecture

| finding | answered by | state |
|---|---|---|
| DR1 sigma-on-every-charge | tests/test_loops.py: the swapped loop written charge by charge (input crossed for Q, sigma on the carried state, the DAC and the stage-2 sample) equals the reference loop sample for sample; the planted error (sigma only on the carried charge) does not match and puts the tone at the image. Transistor run: `make modulator` (schematic, tt), tone at +4.125 MHz. | met: in the model (tests/test_loops.py) and in the transistor modulator at tt, tone at +4.125 MHz, 48.98 dB SNDR, noise notch at +4 MHz (signoff sim of benches/modulator.sp at tt, 2026-12-20, post-processed by python3 -m baciq.post_modulator; schematic) |
| DR2 deswap-timing | tests/test_loops.py: de-swapping with the previous sample's SEL fails; rtl/baciq_seq.sv de-swaps on CLK's falling edge with the SEL of the sample that the decision belongs to. The logic bench (benches/logic/tb_logic.sv, python3 -m baciq.logic_bench; row logic_bench) closes the sequencer (RTL and the cell netlist of `make seq`) with the model's analog part at ideal parts and checks OUTI/OUTQ against the Python reference loop's streams every sample in all four TEST codes; tests/faults/seq_deswap_inverted.patch (the de-swap's select inverted) is a planted fault that it catches. | met: 0 failures in 49,152 checks on the RTL and on the cell netlist; the fault caught with 8,708 failures (signoff sim logic, 2026-12-20; the CI run) |
| DR3 select-retiming | benches/clkgen.sp, project row select_gap (gap_ns >= 1 ns at every corner): every select is retimed by a latch open only while the switches it gates are off. | met on the schematic of the 318-transistor clock generator: 1.64 ns at tt, 1.36 ns at ff_hot, the least of the four corners (signoff sim clkgen at the four corners, 2026-12-20, docs/notes/clkgen-gate-delays.md); 1.36 ns also the least of six crossed corners (make crossed, 2026-12-20); no overlap, float or logic error at any of them |
| DR4 frozen-mode-controls | rtl/baciq_seq.sv: EXC toggles in every TEST code, SIGA and SIGB are separate and both 0 in 01/10; tests/test_loops.py: TEST 01 and 10 each equal the low-pass loop bit for bit and read a DC input back; the logic bench checks every select in every code every sample (tests/faults/seq_exc_frozen.patch, EXC held in 01/10, is caught). The transistor runs in 01 and 10 with a DC input: `make testmodes` (benches/modulator.sp with its TEST and DC parameters; python3 -m baciq.frozen_dc). | met in the model, the logic bench and the transistor runs: each half's gain read back 0.781 and 0.766 against a1/b1 = 0.775, offsets 0 and 0.004 full scale (make testmodes, schematic, tt, 2026-12-21; docs/notes/test-modes.md); idle channel (TEST 11) largest in-band tone -62.8 dBFS |
| DR5 settle-step | benches/settle.sp: one half's stage 1 with its loads, the sigma = -1 step through the exchange switches, both signs, read 25 ns after Phi2 starts against the circuit's own settled value at the end of the same, stretched Phi2 (one run, 250 ps maximum step, 24 warm-up periods so that the CMFB has settled: docs/notes/settle-one-run.md). | met on the schematic: 0.018% at tt, 0.047% at ss_hot, the worst of four corners (signoff sim settle, 2026-12-20, before the OTAs' triode Miller zero; the figures with it are in the CI run of docs/ci-budget.md); the held state before the step at ss_cold depends on the start-up (step 3% smaller to 7% larger than meant, same note); the extracted figure is pending with the drawn first stage (fe-layout) |
| DR6 measurement-window | python/baciq/spectrum.py (periodic Hann, tone bins k-1..k+1, noise bandwidth) and tests/test_spectrum.py: a known tone within 0.1 dB, a factor of 2 and a swapped I/Q caught, a non-periodic 256-sample ideal-loop record (median over 40 phases) within 2 dB of a long record, garbled inputs fail. | met |
| DR7 sqnr-headroom | `python3 -m baciq.search` (python/baciq/coefficients.toml): clipped states, four tone bins (one 48 kHz above 4 MHz), three phases, 16,384-sample records, the noise budget and a +-3% spread, admitting only points that convert a sustained 0 dBFS tone without overload. Best worst-record SNDR 52.05 dB at a1/b1 = 0.775, b2/(2 a2 b1) = 1 (reference loop, model arithmetic). | missed: 52.05 dB against the model row's 56 dB; first recorded attempt toward out-of-reach |
| DR8 overload-recovery | The search's burst records: the chosen point returns within 1 dB of its SNDR 184 samples after a 0 dBFS burst and 212 after +3 dBFS; states clip at +-1.0 full scale; maximum stable amplitude 0.0 dBFS (reference loop). The model's case: tests/test_model_overload.py (both stages clipped at 0.22 V, 2,048-sample bursts at 0 and +3 dBFS, then -6 dBFS). | met in the reference loop and in the model: within 1 dB of its burst-free SNDR (53.43 dB) 256 samples after either burst (53.89 and 54.57 dB, 8 records), the resolution of that test |
| DR9 exchange-noise | The model's noise term (benches/model_caps.sp and model_net.sp, .noise of each Phi1 network and of OTA1 and OTA2 in their Phi2 networks, an estimate; docs/notes/model-block-runs-noise.md) sums every sampled capacitor, the exchange among them. | estimate: 1.17 mV rms a sample and path at tt, about 57 input kT/C units (the plan's budget: about 7), OTA1's term about 46 of them; a white noise of that level alone sets 56.7 dB in band at -6 dBFS; the model carries it (model bench at tt, 2026-12-20) |
| DR10 ci-time | The modulator's run time measured in each CI run (docs/notes/modulator-run-time.md); the budget of the whole sign-off in CPU-minutes, run by run, in docs/ci-budget.md (R10). | missed: whole runs finish at every corner and take 70.2-71.5 CPU-minutes each (the CI run of commit 1ffa1c6, 2026-12-21/22; 51.3-53.1 in that of c583533), against the plan's 20; the whole .ci/run took about 73 minutes on eight cores |
| DR11 output-window | a1 = 0.18 and a2 = 0.705 put the -6 dBFS states' 99.9th percentile at 0.55 and 0.53 full scale (0.22 V differential); OTA DC gain at the window's edges (0.14/0.36 V), benches/ota_stb.sp. | states met; the plan's 72 dB gain budget missed (OTA1 60.5 dB at ss_hot to 64.5 dB at ss_cold, OTA2 60.7-64.5 dB; ota_stb, the CI run of commit 1ffa1c6; no locked row) |
| DR12 dac-levels | spice/baciq_stage.spice: each DAC plate swaps between VREFP and VREFN every sample; no plate is ever parked at a mid level. | met (by construction, read in the netlist) |
| DR13 bias-headroom | xschem/baciq_bias.sch: wide-swing cascoded mirrors fed forward from IBIAS (no self-biased loop); each output 9.87-10.12 uA into an OTA's IBN at the four corners (hand run of the schematic). | met (hand run, schematic) |
| DR14 cmfb-start | benches/modulator.sp starts from uic (no DC operating point) with the OTAs' outputs, summing nodes and CMFB control nodes at their targets and every floating capacitor plate at its level, and analyses only after 32 cycles; benches/settle.sp starts from uic and runs 24 warm-up periods, printing how far the CMFB still moves (cmfb_drift_mv). | met at tt (the modulator converts from the first analysed sample); settle's CMFB moves 0.11-0.28 mV in its last warm-up period at the four corners (signoff sim settle, 2026-12-20) |

## Review of the first transistor circuit, and of the plan for the remaining work

Findings R1-R13 of the design review. Figures name their run; all are of the schematic unless named; the CI run is
the clean-clone run of .ci/run listed in docs/ci-budget.md.

| finding | answered by | state |
|---|---|---|
| R1 timestep-stops | Short decks that reach a stop, one kind of device or setting swapped at a time, and ff_hot and tt runs logged time point by time point to their stops (docs/notes/modulator-timestep-too-small.md): every stop is the run's first failed Newton attempt, on a step of 0.2 ns or more across an edge the truncation-error control had not foreseen (the clock's rising edge taken a tenth of a 2 ns step after its breakpoint; the start of Phi1 after the clock generator's slow non-overlap ramp; a comparator regenerating from a small input); one failure ends the run because ngspice retries from the failed iterate, which the kit's OSDI transistors take as their voltages. The deck's step guard (benches/modulator.sp) holds the step under about 105 ps from 1 ns before to 4.5 ns after each clock edge. Rows function and function_tt. | met: whole runs finish at every corner, 45.50 dB tt, 51.78 dB ss_cold, 52.15 dB ss_hot, 54.58 dB ff_hot (the CI run of commit c583533, 2026-12-21; schematic; one 256-sample record a corner, docs/notes/modulator-record-sensitivity.md) |
| R2 run-time | The clock generator at 318 transistors (804 before; no rppd, no cap_cmim; docs/notes/clkgen-gate-delays.md), the sequencer at four flip-flops (198 transistors, 292 before), the modulator at about 1,220 PSP transistors (1,780 before); reltol 2e-3 (29% fewer iterations than 1e-3), chgtol 1e-15 (26% more than the default), the step guard (23% more); docs/notes/modulator-run-time.md. | missed: 70.2-71.5 CPU-minutes a whole run at each corner (the CI run of commit 1ffa1c6, docs/ci-budget.md; 51.3-53.1 in that of c583533 and 98.3-101.7 in that of 3813a4b: unchanged benches' times move by factors of two between runs), against 20; the clock generator at 318 transistors is met (about 300 asked); listed (case-modulator-cpu) |
| R3 supply-reading | VDD through the pad's 0.5 Ohm (benches/modulator.sp) with 500 pF of MOS decoupling owned by the IP (spice/baciq_mod.spice); power_mw is that source's current over the analysed samples. | met: 2.95 mW at tt (2.30-3.63 mW over the corners; the CI run of commit 1ffa1c6), against 4.5 mW; the block runs at tt summed to about 2.9 mW (the CI run; schematic) |
| R4 power-tool-row | The power row is judged as any other: no 'tool:' row for it in signoff/pending, since the figure is the supply's own and positive. | done: power met at tt, no 'tool:' reason |
| R5 solver-tolerance | `make modulator-reltol` runs the deck at tt with reltol 1e-4 in place of its 2e-3 (build/modulator_reltol). | pending: not run yet (about three times the deck's CPU time, several hours on one thread); the deck's tolerance stands unchecked against it |
| R6 no-mismatch | Benches iqcap, capmm, cmpos, otaos with the kit's mismatch libraries, 8 fixed seeds at each corner, every unit its own instance (docs/notes/mismatch-draws.md); rows trim_cover (at least one trim step to spare) and cmp_offset (within 10 mV: python3 -m baciq.offset_budget, the swapped loop with comparator offsets added: +-10 mV keeps the worst record within 1 dB, 15 mV costs 1.6 dB), stretch rows printing the capacitor pairs' and OTA1's figures for the model. | met: trim_cover 7 steps to spare in all 32 samples (code 8 best in each); cmp_offset 5.97 mV worst (ff_hot) after the comparator's redesign, where the first comparator reached 26.4 mV; the CI run (8 samples a corner) |
| R7 drawn-block-sign-off | layout/baciq_fe.py draws the first stage with the kit's PCells and plain shapes (`make layout`; docs/baciq_fe_layout.png, docs/notes/layout-fe-first-cut.md); signoff/baciq_fe.toml (kind analog, the locked baciq_fe.limits.toml included) holds its drc, lvs and pex, the layout fault tests/faults/fe_missing_cap_via.patch (caught by lvs) and its rows on the block alone, settle_fe (benches/settle_fe.sp) and the trim's span and steps (benches/trim_fe.sp) on the extraction; layout/crossing_check.py traces the I and Q input nets on the GDS and finds no overlap, and tests/test_layout_crossing.py plants a crossing that it catches. | partly met: drc clean, lvs matched, pex run, the layout fault caught, no crossing, settle_fe on the extraction 0.013% tt, 0.0086% ss_cold, 0.0080% ss_hot, 0.060% ff_hot, and the trim on the extraction within its rows (the CI run of commit 1ffa1c6; docs/notes/layout-fe-settling.md, layout-trim-off-bits.md, ota-phi1-rz-supply.md); still open: the first cut's capacitors are whole devices (common centroid only along a row), no shields, 251-281 fF of wiring on the summing nodes, the first-stage CMFB's rest point moved by fractions of a femtofarad of wiring to the phase lines, and baciq_fe is not yet a cell of signoff/baciq.toml, so the modulator has not run on the extraction (signoff/pending: fe-layout) |
| R8 model-sndr-limit | Three recorded attempts (docs/notes/model-sndr-search.md): the coefficient search on the reference loop; the model at its worst corner; a search of the loop's coefficients with the OTAs' measured output range and the model's noise estimate. | missed: 52.05 dB (reference loop), 50.26 dB at ff_hot (model, nominal; 50.26-51.75 dB over the corners, signoff sim of the model bench at the four corners with 8 mismatch samples, 2026-12-20; 50.82-51.99 dB in the CI run of commit 1ffa1c6), and the third attempt's figure in the note; listed with its best figure (signoff/pending) |
| R9 model-fault-target | The project's row model_gain: the model's tone for the -6 dBFS input within 0.5 dB of the loop's designed gain (-8.21 dBFS) at tt alone; tests/faults/model_dac1_side.patch (half A's DAC1 side typed 16.42 um for 14.62 um in spice/baciq_fe.spice, whose sizes the model's block runs read) moves it. | met: -8.188 dBFS at tt; the fault reads -9.13 dBFS and is caught (signoff sim of the model in a patched copy, 2026-12-20; the CI run's fault pass) |
| R10 cpu-budget | docs/ci-budget.md lists every run of the CI run's `signoff run` of both configurations with its minutes (python3 -m baciq.cpu_table); the cubic bench left the configuration for `make cubic`; settle is one run at a 250 ps maximum step (R11), ota_stb six sweeps (docs/notes/ota-stb-run-time.md), clkgen four samples at a 1 ns maximum step. | missed: in the CI run of commit 1ffa1c6 (2026-12-21/22) the four whole modulator runs took 70.2-71.5 minutes each, everything else of signoff/baciq.toml 45.7 (the model's runs 18.3 of them) and the drawn first stage's configuration 26.3: 355 in all against 200; the modulator alone is past it (case-modulator-cpu in signoff/pending) |
| R11 settle-cost | benches/settle.sp: one transient with each step's Phi2 stretched, an explicit 250 ps maximum step (docs/notes/settle-one-run.md). | met: about 1 CPU-minute a corner (signoff sim settle, 2026-12-20; the CI run's figures in docs/ci-budget.md), against 3 |
| R12 trim-search | python/baciq/image.py: the tester's search fits a straight line through the signed image error (the -f record's complex response at +f) at codes 0 and 15, takes the code nearest its zero and runs the codes around it, keeping the least measured leak; tests/test_image.py checks it on known lines and on the Python swapped loop with a 1.3% C_inQ error. | met: on the model every sample's search lands on code 8 (model_image 66.00 dB worst of 32 samples, ss_cold; the CI run of commit 1ffa1c6); on the drawn first stage's extraction a line through codes 0 and 15 crosses zero at code 8.05 (trim_fe); the search itself passes its tests |
| R13 image-blind-to-layout | The model's input capacitors come from block runs through their real switches and trim arrays at every code (benches/model_caps.sp), on the schematic. | pending: baciq_fe is drawn but not a cell of signoff/baciq.toml, so the model's block runs do not read its extraction; the image rows see the kit's MIM mismatch and the schematic's wiring estimates only (case-image-extraction) |

## Second review of the plan

Two cases found by reading the plan and the specification, each checked with the shortest run that shows it, and
one (trim-drawn) found on the drawn first stage's extraction, and one (ota-cold-supply) at a crossing of supply and
temperature that no locked corner takes.

| case | in our words | answered by | state |
|---|---|---|---|
| cubic-image | A cubic error in the I and Q paths turns a complex tone at f into one at -3f. For 4.125 MHz that product aliases to 3.625 MHz, outside the 3.75-4.25 MHz band, so no SNDR row at 4.125 MHz sees it. A tone near 4 MHz puts its product in band. | benches/cubic.sp (signoff sim cubic at each of the four corners, schematic, 2026-12-20; `signoff run` does not run it, as no row uses it): one half's stage 1 with its real loads takes an input charge at four DC levels through its input switches; the odd part of its transfer gives the -3f product of a -6 dBFS complex tone at -125 dBc at tt, which is at the simulator's accuracy (nothing that four points resolve; the input gain a1 reads 0.175), and -90 dBc at ss_cold, the worst of the four corners. It is a DC measure: dynamic errors of the OTA in the loop are not in it. The coefficient search includes a tone 48 kHz above 4 MHz in its worst case. The model takes a cubic coefficient from its own short block run at its corner (the cubic bench's 465 CPU-seconds at tt do not fit the model's minute; docs/notes/model-block-runs-cubic.md) and includes a tone within 80 kHz of 4 MHz in model_sndr's worst case. | the model's part: its worst case includes a tone 45 kHz above 4 MHz (bin 2071 of 8,192), and it takes a cubic coefficient from a static block run (OTA1's DC transfer inside stage 1's feedback, benches/model_ota.sp): -124.5 dBc at tt, but -137 dBc at ss_cold where the cubic bench reads -90 dBc, so the model does not yet see that corner's figure (listed: case-cubic-image) |
| full-scale-shrink | A search that keeps the best -6 dBFS figure can pick a1/b1 near 1.45, where the output needs 1.45 times the input and the one-bit streams can carry at most 4/pi. The modulator then overloads below 0 dBFS, and its "-6 dBFS" tone flatters the SNDR. | python/baciq/search.py admits only points that convert a sustained 0 dBFS tone without overload over the +-3% spread; the chosen point (a1/b1 = 0.775) keeps about 2.5 dB of margin at 0 dBFS. No admitted point reaches 56 dB, which is the 56 dB row's first recorded attempt. | fixed |
| trim-drawn | Off trim bits floated, passing charge through layout coupling; drawn steps lost their binary weights. | benches/trim_fe.sp on the extraction; rows trim_span_low/high, trim_step_max/min (docs/notes/layout-trim-off-bits.md) | met: -3.77 to -3.91%, +3.26 to +3.37%, steps 0.449-0.490% (extracted, 2026-12-21) |
| ota-cold-supply | OTA1's nulling resistor, gated from VDD, shrank at ff, 1.32 V, -40 C: Phi1 margin 53.4 deg. | Replica-gated resistor; row ota_pm_ff_cold_hv, make ota-crossings (docs/notes/ota-phi1-rz-supply.md) | met: 58.78 deg there (schematic, signoff sim, 2026-12-21) |
