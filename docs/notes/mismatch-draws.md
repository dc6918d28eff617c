# Mismatch: what the kit's mismatch libraries draw, and two traps met in the block runs

**Seen.** A first probe (two equal 17.95 um cap_cmim, 3 samples at tt) read c1/c2 - 1 of -0.125%, -0.096% and
-0.085%: one-sided, as if the pair had a systematic error. The first cut of the iqcap bench then printed a trim step
of exactly 0.4236% on both sides of code 8 and a pre-trim error of 0 in every sample.

**Cause.**
- The probe's three values are chance. cap_cmim (capacitors_mod_mismatch.lib) draws
  `agauss(1, 0.01, 1)` inside the subcircuit, once an instance, and scales it by 1/sqrt(W L in um2): one sigma
  of 0.056% for 17.95 um (the design review's figure), 0.023% for 43 um, 0.88% for the 1.14 um trim unit. A hand run
  of four such capacitors against a fifth with mm_ok = 0, seeds 1-8, gave independent draws of both signs (sigma
  about 0.055%); seeds 1-3 happen to give c1 < c2 (schematic, ngspice-45, 2026-12-20).
- sg13_lv_nmos/pmos (sg13g2_moslv_mod_mismatch.lib, constants in sg13g2_moslv_mismatch.lib) draw, per instance,
  delvto with sigma 3.9 mV um (NMOS) or 2.2 mV um (PMOS) over sqrt(m W L), factuo 0.5% um or 0.33% um likewise, and
  W and L spreads of 4 nm and 2 nm that do not scale with area or m. W is the total width, so ng does not change a
  sigma; m copies share one draw (with the sigma of their sum). The value drawn for a seed depends on the branch the
  subcircuit takes: the same seed gives other values when ng changes between odd and even (two equal NMOS 8u/0.26u,
  seeds 1-3: Id ratio -3.3%, +0.8%, +2.0% at ng 1 and 3; -1.0%, +1.1%, -3.3% at ng 2 and 4).
- signoff gives sample N the seed N at every corner, so a bench's 32 runs are 8 draws seen at four corners (the
  capacitor ratios are the same at every corner).
- The iqcap bench passed each ratio through a shell variable (`set x = "$&v"`), which keeps six digits: a
  capacitance of 503 fF lost everything below 1 aF, about 0.0002%, and its ratios were rounded to nothing.

**Fix.** The benches draw every matched unit as its own instance with m=1 (the first stage's capacitors, the trim
units, the comparator's and OTA1's devices already were). iqcap now forms the ratios inside the analysis plot and
passes them in ppm, so six digits keep 0.0001%. Sizings are compared by their sigma over many seeds, not seed by
seed, when ng differs.
