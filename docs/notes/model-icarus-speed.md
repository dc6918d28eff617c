# Model: Icarus run time per sample

**Failure.** The first complete model (model/baciq_analog.sv around rtl/baciq_seq.sv, bench model/tb_model.sv)
took 3.9 s of CPU for one 16,384-sample record in Icarus 13 (vvp), about 240 us a sample. A model bench run
(several 16,384-sample SNDR records, a 16-code image trim search of 8,192-sample record pairs and a swapped/frozen
pair, about 360,000 samples, beside about 20 s of block runs) would need about 90 s against its 1 CPU-minute.

**Cause.** vvp interprets each real operation at about 0.3 us. The first model called automatic functions for each
capacitor pair and each stage (12 calls a sample, each copying its arguments), and divided by the feedback
capacitor and summed the stage's capacitors anew every sample. File input and output (`$fscanf`, `$fdisplay`) cost
only about 10 us a sample.

**Fix.** The ratios C/Cf of every half and EXC state, and the finite-gain, offset and settling factors of every
half, EXC state, routed input and sigma, are taken once (and again if TRIM changes); a stage is then one
sum of three products and, with non-idealities, one multiply-add and a clip. The pair's two half steps are one
product, bit for bit (halving and doubling are exact in double precision), so the model still gives
loops.swapped_loop's streams exactly (tests/test_model_equivalence.py). The bench waits once a sample. Measured
after (CPU time of vvp, 16,384-sample records, this machine at a load of 5-6 on 8 cores): about 60 us a sample with
+ideal and 75-85 us with every non-ideality on and noise drawn, i.e. 60-85 ms per 1,000 samples; iverilog compiles
the model in well under a second, once per work directory. Verilator was not used: its compile step (several
CPU-seconds) would repeat in each of the 36 model runs, whose benches share no build.
