# Model: frozen loop against its equations, rounding grows

**Failure.** The test that holds the frozen reference loop (+frozen) with mismatched capacitors to its equations
(tests/test_model_equivalence.py) failed: the model's streams left the equations' at sample 1,891 of 2,048 (at
1,710 with the clip off), although no decision before it came within 1 mV of a comparator's threshold.

**Cause.** The equations were written as (C_CP x + C_in u - 2 Vref C_D v) / C_out, the model sums (C_CP/C_out) x +
(C_in/C_out) u - (C_D/C_out) 2 Vref: equal up to rounding. With 2% capacitor draws, the frozen loop's resonator
(C_CP/C_out of each path) can have its pole outside the unit circle; the loop holds the states bounded, but a
difference of 1e-17 V grows by that factor every other sample, about 1e14 over 1,700 samples, until a decision
flips. The swapped loop's comparison was exact only because the model repeats loops.swapped_loop's arithmetic.

**Fix.** The test's equations sum the same products in the same order as the model; the streams then agree over
every sample. A comparison of two loops with mismatch is exact only with the same arithmetic; a test between two
differently written loops compares their spectra, not their streams.
