# Model: the overload-recovery bound reads the measurement's spread

**Failure.** The DR8 test (tests/test_model_overload.py: both stages clipped at 0.22 V, 2,048-sample bursts at 0
and +3 dBFS, then the -6 dBFS tone, 4,096 samples analysed from 256 samples after the burst, eight records) held
the SNDR after the burst within +-1 dB of the burst-free records and failed: 54.57 dB after the +3 dBFS burst
against 53.43 dB burst-free, 1.14 dB better.

**Cause.** Eight 4,096-sample windows of the same loop spread by about +-1 dB in SNDR among themselves (the
reference loop in numpy, same bins and phases: differences of the averaged figure up to 0.6 dB at 4,096 samples,
1.2 dB at 2,048). A record that went through a burst follows another trajectory and may read higher.

**Fix.** The bound is one-sided, as recovery is: no more than 1 dB under the burst-free figure, 256 samples after
the burst. Its teeth come from the contrast in the same file: without the clip, the loop after a +3 dBFS burst
reads -6.7 dB. A finer recovery count needs the coefficient search's method (band-filtered error power averaged
over 204 records), too long for the model's test.
