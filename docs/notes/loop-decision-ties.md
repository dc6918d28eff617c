# Loops: decisions on an exact zero

**Failure.** In the TEST 01/10 and TEST 11 checks the swapped loop (charge by charge, in volts) and the
reference loop (full-scale units) disagreed after some samples, although the tone cases matched sample for
sample. A comparator written as q = [x2 > 0] would also disagree at sample 0.

**Cause.** Both start from all-zero states. The reference decides sgn 0 = +1; a comparator written as
q = [x2 > 0] decides 0 on the same zero. Later, with a DC input of 0.3 and coefficients that are binary fractions,
or with no input at all, x2 returns to exactly 0 in the reference while the same state computed in volts (sums
of C/Cf ratios times half-steps) comes out as +-1e-17, and the two decide differently.

**Fix.** The swapped loop decides a tie as 1, like sgn 0 = +1 (only the all-zero start meets one with a tone
input). The frozen-mode test drives DC inputs that are not binary fractions (0.2937, -0.2113); the idle test
(TEST 11) compares the streams with the swapped loop's own zero-input run and checks that no tone passes. In the
circuit a tie is decided by comparator offset and noise, which the real-number model carries.
