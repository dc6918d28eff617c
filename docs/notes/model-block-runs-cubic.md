# Model block runs: the cubic bench is too long for the model, and the static stand-in misses ss_cold's -90 dBc

**Seen.** The cubic bench (benches/cubic.sp, four 575 ns transients of one half's stage 1 at a 20 ps step) took
about 465 s of one core at tt (build/cubic, signoff sim, 2026-12-20: run.log.cmd 12:32:47, run.log 12:40:31),
against about 25 CPU-seconds for all of the model's block runs together. The model's a3_1 therefore comes from a
static stand-in: OTA1's DC transfer (benches/model_ota.sp) in stage 1's Phi2 feedback, x + (C_sum / C_f) e(x) =
a1 u, through the cubic bench's own four-point formula (python3 -m baciq.model_blocks). It gave a3_1 = -5.9e-5 /V^2
at tt and -1.4e-5 /V^2 at ss_cold (nominal, schematic, 2026-12-20): a -3f product of a3_1 h^2 / 4 = -124.5 dBc and
-137 dBc for a -6 dBFS tone (h = 0.2 V). The cubic bench read -138.5 dBc at tt (that run) and, in the README's
table, -125 dBc at tt and -90 dBc at ss_cold.

**Cause.** At tt both sit at the simulator's accuracy. At ss_cold the transient bench sees something the static
transfer does not: incomplete settling that depends on the step (slewing), or its start-up (uic with 8 warm-up
periods, which at ss_cold leaves the held state up to 10% off and the CMFB unsettled: settle-one-run.md).

**Fix (pending).** The static figure stands for the model with this limit; a shorter transient deck of the stage
(one run, the four input levels in four samples after a warm-up that settles the CMFB) is the next attempt, and
it would also serve the settling error (model-block-runs-settling.md).
