"""The model bench: `python3 -m baciq.model_bench` (signoff's command bench `model`, from the project root).

At its corner and mismatch sample (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER,
SIGNOFF_SEED), it
  1. runs the block runs (baciq.model_blocks: OTA gain, output range and settling, every capacitor of both halves,
     the input paths' charge gain at every trim code, OTA1's and the comparators' offsets, the noise estimate from
     .noise and the first stage's cubic error) and writes their figures to model_params.txt in its run folder;
  2. runs the real-number SystemVerilog model (model/baciq_model.sv: the analog model closed by the project's own
     sequencer, rtl/baciq_seq.sv) with those parameters (python3 -m baciq.model_sim drives Icarus);
  3. measures, in Python (spectrum.py, image.py), and prints:
       sndr_db             the worst in-band SNDR over the records: -6 dBFS complex tones at 4.127 and 4.158 MHz
                           and one 45 kHz above 4 MHz (the second review's cubic-image case: its -3f product
                           lands in band), two phases each, swapping on, trim at its nominal code 8;
       tone_dbfs           the tone of the 4.127 MHz record at phase PHASES[0] (for the agreement with the transistor
                           run's tone, whose record is shorter: the tone's level does not depend on the length);
       image_untrimmed_db  image rejection at trim code 8 (the I side is tied at code 8): the response at +f to a
                           tone at +f over the response at +f to the same tone at -f (image.rejection_db);
       trim_code           the tester's trim search (image.search: a line through the signed image error at codes
                           0 and 15, then the codes around its zero);
       image_trimmed_db    image rejection at that code;
       swap_advantage_db   SNDR of the swapped loop minus that of the frozen loop (the conventional cross-coupled
                           loop whose capacitors keep their state-1 roles) under the capacitor mismatches of the
                           reference's Table 1 (C_out +1.4% and -2.8%, C_CP -3.5% and +2.8%), the 4.127 MHz record.
Every figure is the model's. A failed block run or simulation, or a record that can't be measured, exits 1.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import image, model_blocks, model_sim, post, spectrum

N_RECORD = 8192             # samples analysed in each record (Hann window below 16,384)
N_WARMUP = 512              # samples run before each record
FS_VOLTS = 0.4              # full scale, V differential peak
AMPLITUDE = 0.5             # -6 dBFS
TONE_BINS = (2113, 2129, 2071)   # 4.1270, 4.1582, 4.0449 MHz: odd bins (an even one makes the error periodic)
PHASES = (0.3, 2.4)         # rad
IMAGE_BIN = 2113
NOMINAL_CODE = 8
MODEL_SEED = 1              # the noise sequence's seed: fixed, the same at every corner and sample
# The reference's Table 1: C_out of the I path +1.4% and of the Q path -2.8%; C_CP of the I path -3.5% and of the Q
# path +2.8%. In the circuit, half A's pair (c1a_0 the C_out of state 1, c1a_1 its C_CP) and half B's.
TABLE1 = {"c1a_0": 1.014, "c1b_0": 0.972, "c1a_1": 0.965, "c1b_1": 1.028}


def tone(k, phase, amplitude=AMPLITUDE, sign=+1):
    """A complex tone at bin sign*k of N_RECORD, N_WARMUP + N_RECORD samples, as (I volts, Q volts)."""
    n = np.arange(N_WARMUP + N_RECORD)
    u = amplitude * np.exp(1j * (sign * 2 * np.pi * k * n / N_RECORD + phase))
    return FS_VOLTS * u.real, FS_VOLTS * u.imag


def record(outi, outq):
    """The analysed record of one run: y = OUTI + j OUTQ, samples N_WARMUP.. ."""
    outi, outq = np.asarray(outi), np.asarray(outq)
    if outi.shape[-1] != N_WARMUP + N_RECORD or outq.shape != outi.shape:
        raise post.PostError(f"the model returned {outi.shape} and {outq.shape} samples; "
                             f"{N_WARMUP + N_RECORD} expected")
    return spectrum.complex_stream(outi[N_WARMUP:], outq[N_WARMUP:])


class Model:
    """The model at one parameter set: runs records and keeps nothing between calls but the work folder."""

    def __init__(self, params, workdir):
        self.params = params
        self.workdir = Path(workdir)

    def run(self, inputs, trim=NOMINAL_CODE, frozen=False, params=None):
        """inputs: a list of (I volts, Q volts) records of one length; returns their analysed records."""
        i_in = np.array([i for i, _ in inputs])
        q_in = np.array([q for _, q in inputs])
        outi, outq = model_sim.run_model(self.params if params is None else params, i_in, q_in, test="00",
                                         trim=trim, frozen=frozen, seed=MODEL_SEED, workdir=self.workdir,
                                         root=os.getcwd())
        outi, outq = np.atleast_2d(outi), np.atleast_2d(outq)
        return [record(a, b) for a, b in zip(outi, outq)]


def sndr_figures(model):
    cases = [(k, ph) for k in TONE_BINS for ph in PHASES]
    ys = model.run([tone(k, ph) for k, ph in cases])
    worst, i = spectrum.worst_sndr(ys, [k for k, _ in cases])
    tone_level = spectrum.tone_dbfs(ys[0], TONE_BINS[0])
    return worst, cases[i], tone_level


def image_figures(model):
    k = IMAGE_BIN
    plus = tone(k, PHASES[0], sign=+1)
    minus = tone(k, PHASES[0], sign=-1)

    def rejection(code):
        y_plus, y_minus = model.run([plus, minus], trim=code)
        return image.rejection_db(y_plus, y_minus, k)

    untrimmed = rejection(NOMINAL_CODE)
    code, leaks = image.search(lambda c: image.leak(model.run([minus], trim=c)[0], k))
    return untrimmed, code, rejection(code), leaks


def swap_advantage(model):
    p = dict(model.params)
    for name, factor in TABLE1.items():
        p[name] = p[name] * factor
    k, ph = TONE_BINS[0], PHASES[0]
    swapped = spectrum.sndr_db(model.run([tone(k, ph)], params=p)[0], k)
    frozen = spectrum.sndr_db(model.run([tone(k, ph)], params=p, frozen=True)[0], k)
    return swapped - frozen, swapped, frozen


def _figures(env):
    folder = Path(post.run_dir(env))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not env.get(name) or not os.path.isfile(env[name]):
            raise post.PostError(f"{name} is not set or names no file: the block runs can't be simulated")
    params = model_blocks.block_params(Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), folder)
    model_blocks.write_params(params, folder / "model_params.txt")
    model = Model(params, folder / "model")
    worst, (k, ph), tone_level = sndr_figures(model)
    untrimmed, code, trimmed, leaks = image_figures(model)
    advantage, swapped, frozen = swap_advantage(model)
    with open(folder / "model_figures.txt", "w") as f:
        f.write(f"# model bench, corner {env.get('SIGNOFF_CORNER')}, seed {env.get('SIGNOFF_SEED')}\n")
        f.write(f"worst record: bin {k} of {N_RECORD}, phase {ph} rad\n")
        for c in sorted(leaks):
            f.write(f"leak at code {c}: {leaks[c].real:+.3e} {leaks[c].imag:+.3e}j ({image.leak_db(leaks[c]):.1f} dBFS)\n")
        f.write(f"Table 1 mismatches: swapped {swapped:.2f} dB, frozen {frozen:.2f} dB\n")
    return [("sndr_db", f"{worst:.3f}"), ("tone_dbfs", f"{tone_level:.3f}"),
            ("image_untrimmed_db", f"{untrimmed:.2f}"), ("trim_code", f"{code}"),
            ("image_trimmed_db", f"{trimmed:.2f}"), ("swap_advantage_db", f"{advantage:.2f}")]


def main(environ=None):
    return post.report("model_bench", _figures, environ)


if __name__ == "__main__":
    sys.exit(main())
