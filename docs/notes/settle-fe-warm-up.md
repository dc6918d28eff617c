# settle_fe: the held state drifts in the warm-up, and the short warm-up leaves the CMFB unsettled

**Seen.** (1) benches/settle_fe.sp on the extracted baciq_fe, first with settle.sp's warm-up (24 periods, every
node of the OTAs from zero, C1 from .ic at -0.137 V; signoff sim, tt, default tolerances, 2026-12-20): step_v was
0.228 V in half A and 0.409 V in half B where 0.367 V is meant; x before the step was -0.068 V in A and -0.159 V in
B. error_pct 0.036% (A), 0.056% (B); cmfb_drift_mv 0.03 and 0.09; 402 CPU-seconds. A hand run of the warm-up
alone (1.5 us, 1 ns maximum step, all nodes saved) showed the output common mode rising to 0.79 V after the start
and coming down to its steady 0.234 V over about 16 periods; the summing nodes followed it through C1 (0.51 V at
period 4, 0.784 V at period 23), and the differential state moved all the while (A -0.130 V to -0.094 V, B
-0.125 V to -0.188 V), still 0.5 mV a period at the end.
(2) With the OTA nodes started at their values at the end of that warm-up (tt) and 8 periods (nw = 8):
`signoff run signoff/baciq_fe.toml --out build/fe/settle_run` (reltol 1e-4, gear, 250 ps), tt: error_pct 0.029%
and 0.0002%, but the output common mode still fell 34 mV in the last warm-up period (0.34 V to 0.30 V) and step_v
was 0.282 V; ss_cold: error_pct 7.8% and 0.65%, tail_pct 0.17%, output common mode 0.465 V, OTA1's first-stage
common mode 0.32 V and moving 10 mV a period (the schematic settle bench reads 0.23 V and 0.456 V there); ss_hot:
error_pct 0.126% and 0.012%, the output common mode still falling 36 mV a period; ff_hot: 0.043% and 0.0095%,
15 mV a period. step_v 0.282-0.296 V at the four corners; 247-262 CPU-seconds a corner.
(3) The waveforms of the runs below (all signoff sim of settle_fe, extracted, one thread, 2026-12-20) show what
the .ic of (2) did: within the first 0.3 ns the outputs went from 0.234 V to 0.80-0.85 V, OTA1's first-stage
outputs from 0.574 V to 1.07-1.18 V, and the plates of the warm-up's feedback capacitor from 0.8 and 0.234 V to
0.66 and 0.84 V (tt and ss_cold), and the summing nodes then sat at 0.29-0.40 V through the first Phi1.

**Cause.** (1) In the warm-up C1 is never reset, so the summing nodes' common mode comes back to VCMX only through
the input capacitors' charge each Phi2; their extracted top-plate wiring differs by 39 fF (I pair, 89 against
50 fF) and 36 fF (Q pair) between P and N, which turns the common-mode offset into differential charge. Holding
the input multiplexer open in the warm-up was tried: with nothing pulling them to VCMX the summing nodes fell to
0 V and both OTAs lost their state (a hand run of 400 ns).
(2) The .ic cannot give a capacitor its charge under uic: the kit's cap_cmim (capacitors_mod.lib) puts the
capacitor behind a 55 mOhm resistor on an inner node, which uic starts at 0 V with every node that the .ic does
not name. Every MIM of the block (C1, C2, the CMFBs' sensing and storing capacitors, the Miller capacitors)
starts discharged whatever the .ic says, and the nets follow it in the first step. The "start near the steady
state" of (2) was so never in effect: the CMFBs start from discharged capacitors, as in settle.sp, and 8 periods
are a third of what settle.sp needed from there on the schematic (24).
(3) The switched-capacitor CMFBs move their stored voltage by a small fraction of its error each period (the
sensing capacitor against the storing capacitor and the output stage's gates), so from a wrong start they need
tens of periods; a run costs about 0.3 CPU-seconds per ns of simulated time on the extracted block at a 250 ps
maximum step (3,100-3,400 time points for 510-575 ns), so the budget of 180 s holds 3 warm-up periods beside the
two stretched samples.

**Tried** (signoff sim settle_fe --corner tt and ss_cold, extracted, one thread, 250 ps, 2026-12-20; folders under
build/fe/):

| run | warm-up | error_pct tt, ss_cold (%) | step_v tt, ss_cold (V) | cmfb_drift_mv tt; ss_cold (out, 1st stage) | CPU s tt, ss_cold |
|---|---|---|---|---|---|
| w3 | P1 and P2 both on for the first 25 ns (each CMFB capacitor between its replica bias and its net), C1 from .ic, nw = 4 | 0.026, 10.6 | 0.262, 0.179 | 315, 221; 43, 78 | 193, 200 |
| w4 | C1 and C2 trading places every break, the leaving one reset (a fresh capacitor each Phi2), state set in the last period by DX and a held input, nw = 3, tx = 100 ns | 0.0097, 0.66 | 0.374, 0.375 | 40, 99; 69, 180 | 185, 170 |
| w5 | as w4, with period 0 clocked 16 times faster (P1, P2 each 1.1 ns) to speed the CMFBs | 0.028, 0.25 | 0.369, 0.350 | 78, 41; 43, 207 | 291, 289 |

w3: with both phases on, the weak replica nodes followed the CMFB nets instead of setting them (at ss_cold VB7 fell
from 0.48 V to 0.24 V, and OTA1's first-stage outputs stayed 0.15-0.2 V above VXR); when C1 took the loop back
the summing nodes fell to 0.07-0.3 V. A DC operating point with both phases on (no uic; build/fe/w8) was tried next:
it converged, but with VB7 at 0.647 V and VXR at 0.419 V at tt (0.41 V and 0.62 V in operation; VCMO sourced 0.49 mA
into the outputs), so it is no steady-state start either; the run was stopped before its transient ended. A start whose .ic takes each corner's replica
bias from an op of the same deck (VC = VB7, VC1 = XR, first-stage outputs = VXR, CMFB capacitors charged to their
targets, then tran without uic; build/fe/w9) was tried and stopped: the first op needed ngspice's transient-op fallback after
gmin and source stepping failed, tens of CPU-seconds before the transient, and the deck's save list left half B's
bias nets out of it. w5: the fast clock cost more time points than it saved and did not settle the first-stage
common mode (0.75 V at ss_cold after 16 fast periods where 0.456 V is its operating point).

**Changed** (benches/settle_fe.sp, benches/fe1.inc): the w4 warm-up with tx = 75 ns. Over nw = 3 periods C1 and
C2 trade places at every break as in the loop, but the one that leaves is reset instead of transferring, so each
Phi2 starts on a capacitor fresh from reset (x = 0; the summing nodes' common mode back at VCMX + (output common
mode - VCMO)), and the OTA always has a feedback capacitor. In the last period's Phi1 the input capacitors sample
a held input (ust = 0.244 V on both pairs), and in its Phi2 C1 joins fresh while the DAC transfers crossed (DX):
x = -b1 - a1 ust = -0.137 V, set by the circuit's own charge transfer, not by an .ic. With the OTAs' common modes
far off, x did not stay at 0 in the first periods at ss_cold (-0.13 V at the end of period 1's Phi2, w4), but
the last Phi2 sets it afresh.
tx = 75 ns (the settled read 3.5 ns before Phi2 ends; tail_pct now reads 50 ns into Phi2, 50 ns before the
settled read) keeps the runs inside the budget. This fixes the held state (step_v 0.374-0.375 V; x before step 1
-0.141 V and -0.143 V in A) and the summing nodes' common mode before the step (0.84-0.92 V, following the output
common mode), but **not the CMFB**: the output common mode still moves 40-70 mV and OTA1's first-stage common
mode 100-180 mV a period before the steps (tt, ss_cold). The figures of this deck are therefore still not a
measurement of the drawn block.

Maximum-step check (signoff sim settle_fe, extracted, one thread, the deck as committed with 100 ps in place of
250 ps, build/fe/settle_100p, 2026-12-20): tt error_pct 0.00968% and 0.00592%, step_v 0.3738 V, cmfb_drift_mv 39.8
and 98.8, 282 CPU-seconds; ss_cold 0.647% and 0.193%, step_v 0.3749 V, cmfb_drift_mv 68.7 and 181.2, 301
CPU-seconds. The same deck at 250 ps reads tt 0.00963% and
ss_cold 0.655% (below): the maximum step moves the figures by 0.0001% and 0.008%, far less than the unsettled
CMFB does.

`signoff run signoff/baciq_fe.toml -j 2 --out build/fe/settle_run2` (extracted, reltol 1e-4, gear, 250 ps,
2026-12-20; CPU seconds of each ngspice read from ps every 3 s, so up to 3 s low):

| corner | error_pct step 1, 2 (%) | tail_pct (%) | step_v (V) | cmfb_drift_mv out, 1st stage | error_b_pct (%) | CPU s |
|---|---|---|---|---|---|---|
| tt | 0.0096, 0.0059 | 0.0016, 0.0010 | 0.3738 | 39.9, 98.8 | 0.020, 0.0015 | 137 |
| ss_cold | 0.655, 0.196 | 0.184, 0.037 | 0.3749 | 68.7, 179.7 | 0.629, 0.136 | 158 |
| ss_hot | 0.198, 0.0039 | 0.049, 0.0004 | 0.3764 | 118.7, 152.9 | 0.151, 0.018 | 137 |
| ff_hot | 0.0075, 0.0018 | 0.0014, 0.0004 | 0.3768 | 141.6, 25.0 | 0.0033, 0.0007 | 137 |

The run ends SIGNOFF OPEN (settle_fe 0.655% at ss_cold against 0.1%, under its pending row). x before step 1 is
-0.141 to -0.144 V in half A and -0.135 to -0.142 V in half B at the four corners. The common modes before the
steps are far from their operating points (output 0.30-0.50 V, OTA1's first stage 0.54-0.70 V, against 0.23 V
and 0.456 V in the schematic settle bench at ss_cold), and tail_pct at ss_cold (0.18%) shows x still moving at
the end of the stretched Phi2: the figures are not the block's.

**Still open.** A start with the CMFBs at each corner's own operating point, found by the deck itself: the
op-based start above (a second op at the corner for the replica biases, then tran without uic, so that the .ic
reaches the MIMs) is the one left to finish, with half B's nets saved and the op's cost measured against the
budget; otherwise the budget does not hold the tens of periods that the CMFBs need. Until then the row's figure
at every corner mixes the block's settling with OTAs that are still finding their common modes, and whether the
drawn block meets 0.1% (summing nodes' 251-292 fF of wiring, the input plates' 36-39 fF P/N difference) is not
known.

## The start from an operating point (2026-12-20, later)

**Changed** (benches/settle_fe.sp, benches/fe1.inc). The run no longer uses uic and has no .ic. Period 0 now starts
in Phi1 (P1 and P1E on from t = 0), and the transient starts from an operating point at t = 0, where every MIM
gets its charge (in a DC operating point the cap_cmim's inner node follows its plate). In Phi1 the only nodes that
nothing drives are those that capacitors and gates alone hold: the four summing nodes and each OTA's CMFB control
nodes VC and VC1. Behavioural conductances (1 mS), released over the first 0.1 ns, pin them for the operating
point alone: summing nodes at VCMX; VC at V(out CM) + VB7 - VCMO and VC1 at V(XA/XB CM) + XR - VXR, the
Castello CMFB's fixed point with ideal switches, solved together with the OTA's replica nets and common modes at
each corner. The pins carry gate leakage only, so their release moves nothing. They name nets, which signoff maps to
the extracted names (xfe.xotaa.vc becomes xfe.xotaa_vc in element lines too; checked in run.sp), never a MIM's
inner node. A hand check that they reach the block: with one pin's node misnamed the operating point had not converged
after 10 minutes (VC floating; stopped), where it takes 13 s.
The drift figures now compare the ends of Phi1 of the last two warm-up periods (like states, x = 0), since the end
of the last period's Phi2 includes the -0.137 V state step, which moves the class-A outputs' common mode by 3-6 mV
of its own. cmfb_drift_b_mv prints half B's.

**Operating point.** With 1 S pins the operating point at tt failed dynamic and true gmin stepping and needed
source stepping (2,628 iterations, 45 CPU-seconds; the signoff sim run r1 took 196 CPU-seconds at tt). With 1 mS,
dynamic gmin stepping finds it at all four corners: 5.0 (ff_hot) to 9.0 (tt) CPU-seconds (hand runs of the
operating point alone, build/stl/op).

**Runs** (`signoff sim signoff/baciq_fe.toml settle_fe --corner C --out build/stl/r2/C`, extracted, one thread,
250 ps, reltol 1e-4, gear; CPU seconds of ngspice read from /proc every 2 s, so up to 2 s low):

| corner | error_pct step 1, 2 (%) | tail_pct (%) | step_v (V) | cmfb_drift_mv A out, 1st stage | cmfb_drift_b_mv | error_b_pct (%) | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 0.0354, 0.0009 | 0.0047, 0.0001 | 0.3709 | 5.1, 3.5 | 5.9, 3.6 | 0.039, 0.0008 | 153 |
| ss_cold | 0.1433, 0.0474 | 0.0251, 0.0074 | 0.3706 | 7.0, 11.9 | 5.8, 11.8 | 0.174, 0.054 | 164 |
| ss_hot | 0.1022, 0.0080 | 0.0230, 0.0018 | 0.3723 | 6.6, 11.3 | 5.6, 11.2 | 0.120, 0.015 | 163 |
| ff_hot | 0.0375, 0.0216 | 0.0044, 0.0035 | 0.3709 | 15.6, 4.2 | 16.9, 4.4 | 0.048, 0.011 | 164 |

Against the uic start (settle_run2 above): the common modes move 3.5-17 mV a period instead of 25-180 mV, x before
the steps is -0.139 to -0.142 V in both halves, and error_pct at ss_cold reads 0.143% where it read 0.655%. The row
is missed at ss_cold and ss_hot. The final deck (only comments changed since r2) at tt, build/stl/final/tt: the same
figures, 162 CPU-seconds.

**Seen: the ideal equilibrium is not the CMFB's own.** A hand run of 9 warm-up periods from the operating point
(build/stl/h2, tt and ss_cold, all nets written) shows why the common modes still move. In the 1.65 ns between P2
off and P1 on, each CMFB's sampling capacitor floats, and P2's switches (their channel charge, and P2B's edge
coupled through the extracted wiring) move it: 0.1634 V becomes 0.1987 V at tt (stage 2), -0.2241 V becomes
-0.2596 V (stage 1), 0.235 V becomes 0.265 V at ss_cold; every period, the same. The extraction also couples 5.8 fF
from stage 2's sampling plate BA to VC1. The real fixed point therefore lies tens of millivolts from the one the
operating point sets, and the common modes walk to it at the CMFB's own rate: the output common mode at the end of
Phi1 at tt went 0.247, 0.246, 0.241, 0.235, 0.229, 0.225, 0.221, 0.219, 0.217 V over periods 0-8 (still 1.8 mV a
period at period 8), at ss_cold 0.248 up to 0.275 V (period 3) and back down 3 mV a period to 0.259 V.

**Sensitivity.** The deck with 1 S pins (the same operating point) and nw = 13 at ss_cold (build/stl/long, hand run,
2026-12-20): error_pct 0.124% and 0.041% (against 0.143% and 0.047% with nw = 3), tail_pct 0.021%, step_v 0.3703 V,
the common modes moving 1.6 and 0.1 mV over the last period (read at the end of Phi2, the old reading). At ss_hot
(build/stl/long2, the final deck with nw = 13, hand run): error_pct 0.108% and 0.0082%, tail_pct 0.023%, step_v
0.3719 V, cmfb_drift_mv 0.45 and 0.21, cmfb_drift_b_mv 0.59 and 0.26 (end of Phi1, the new reading: settled by the
criterion below), against 0.102% and 0.0080% with nw = 3. So the warm-up left in the nw = 3 figure is 0.019% (high)
at ss_cold and 0.005% (low) at ss_hot: at most about 0.002% for each mV a period. 1 mV a period (0.002%, a fiftieth
of the limit) is the bench's criterion for a settled CMFB. Both ss corners miss 0.1% with a settled CMFB too
(0.124%, 0.108%), so those verdicts are the block's; tail_pct (0.02% at ss_cold and ss_hot) shows x still moving
50-100 ns after the step, a slow part of the block's own settling.

**Still open.** A CMFB settled to 1 mV a period within the budget: 3 warm-up periods cost about 60 of the 153-164
CPU-seconds, and each further pair of periods about 40. Left to try: pins whose targets include each corner's
measured kick on the sampling capacitors (a short first transient through one P2-P1 gap, then alterparam, reset
and the operating point again); that leaves the smaller parts (the extracted coupling into VC1, the drift of the
first stage's common mode within Phi1) to the warm-up.

**Continued** in docs/notes/layout-fe-settling.md: the slow-corner misses of the operating-point start (0.143% at
ss_cold, 0.102% at ss_hot) came from the layout, the coupling of OTA1's first-stage CMFB control net VC1 to the CMFBs'
switched plates; with VC and VC1 guarded the bench reads 0.010-0.076% at the four corners.
