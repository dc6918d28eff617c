"""The real-number SystemVerilog model against the Python loops, sample for sample (DR1, DR2, DR4).

The model (model/baciq_analog.sv with rtl/baciq_seq.sv, run by baciq.model_sim in Icarus) with ideal parts must give
the reference loop's streams in TEST 00 and loops.swapped_loop's in TEST 01, 10 (roles frozen) and 11 (inputs at
common mode), with the de-swap's alignment; with mismatched capacitors, comparator offsets and clipped states it
must still give swapped_loop's streams charge for charge; and a model with a wrong wiring (a patch applied to a copy
of its sources, tests/cases/model_wrong_*.patch) must differ, so that a sign error cannot pass.
"""
import os
import shutil
import subprocess

import numpy as np
import pytest

from baciq import spectrum
from baciq.loops import FS_VOLTS, Circuit, Half, bits, reference_loop, swapped_loop
from baciq.model_sim import ROOT, SOURCES, ideal_params, run_model
from baciq.search import load_result

POINT = load_result()["point"]
A1, B1, A2, B2 = POINT["a1"], POINT["b1"], POINT["a2"], POINT["b2"]
N = 4096                                   # samples a record
AMP = 0.5                                  # -6 dBFS, full-scale units
TONES = ((4.125e6, 0.3), (-4.05e6, 0.7), (3.87e6, 1.9))   # Hz, rad; the second at the image frequency
CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


def tones(n=N):
    """One complex -6 dBFS tone a row (full-scale units)."""
    m = np.arange(n)
    return np.array([AMP * np.exp(1j * (2 * np.pi * f / spectrum.FS * m + ph)) for f, ph in TONES])


def model(u, workdir, params=None, **kw):
    return run_model(params, FS_VOLTS * u.real, FS_VOLTS * u.imag, workdir=workdir, **kw)


def first_difference(a, b):
    d = np.flatnonzero(np.asarray(a) != np.asarray(b))
    return None if d.size == 0 else int(d[0])


def test_test00_equals_reference_loop(workdir):
    u = tones()
    outi, outq = model(u, workdir, test="00")
    for r in range(len(u)):
        ri, rq = bits(reference_loop(u[r], A1, B1, A2, B2))
        assert first_difference(outi[r], ri) is None, f"record {r}: OUTI differs first at {first_difference(outi[r], ri)}"
        assert first_difference(outq[r], rq) is None, f"record {r}: OUTQ differs first at {first_difference(outq[r], rq)}"
    # the tone sits at +f (4.125 MHz = bin 1056 of 4096), at the loop's gain a1/b1; at -f, where |NTF|^2 = 16,
    # only shaped noise
    y = spectrum.complex_stream(outi[0], outq[0])
    sndr, level = spectrum.measure(y, 1056)
    assert level == pytest.approx(20 * np.log10(AMP * A1 / B1), abs=0.3)
    assert sndr > 45
    assert spectrum.tone_dbfs(y, N - 1056) < level - 10


@pytest.mark.parametrize("code", ["01", "10", "11"])
def test_test_codes_equal_swapped_loop(workdir, code):
    """Roles frozen (01: A plays I, 10: A plays Q, sigma = +1 for both) and the idle channel (11: inputs at common
    mode, the driven tone ignored), against swapped_loop from the sequencer's first sample (SEL = 1, EXC = 1)."""
    u = tones()
    outi, outq = model(u, workdir, test=code)
    circuit = Circuit.ideal(A1, B1, A2, B2)
    for r in range(len(u)):
        run = swapped_loop(u[r].real, u[r].imag, circuit, test=code, sel0=1, exc0=1)
        assert first_difference(outi[r], run.outi) is None, f"record {r}: OUTI differs first at {first_difference(outi[r], run.outi)}"
        assert first_difference(outq[r], run.outq) is None, f"record {r}: OUTQ differs first at {first_difference(outq[r], run.outq)}"
    if code == "11":
        y = spectrum.complex_stream(outi[0], outq[0])
        assert spectrum.tone_dbfs(y, 1056) < -60                 # the driven tone does not pass


def test_frozen_loop_equals_reference_loop(workdir):
    """+frozen with ideal parts is the reference loop itself."""
    u = tones()
    outi, outq = model(u, workdir, frozen=True)
    for r in range(len(u)):
        ri, rq = bits(reference_loop(u[r], A1, B1, A2, B2))
        assert first_difference(outi[r], ri) is None and first_difference(outq[r], rq) is None


def mismatched(seed=5, spread=0.02):
    """Ideal parameters with every capacitor off by a fixed draw (2% rms), comparator offsets +4 and -6 mV and both
    stages clipped at 0.22 V: the circuit that swapped_loop can also run."""
    rng = np.random.default_rng(seed)
    p = ideal_params()
    for k in p:
        if k.startswith(("cin_", "c1", "c2", "cd", "ca")):
            p[k] = p[k] * (1 + spread * rng.standard_normal())
    p.update(os_cmpa=4e-3, os_cmpb=-6e-3, clip_1=0.22, clip_2=0.22)
    return p


def as_circuit(p, trim):
    def half(h):
        return Half(c1=(p[f"c1{h}_0"], p[f"c1{h}_1"]), cd1=p[f"cd1{h}"], c2=(p[f"c2{h}_0"], p[f"c2{h}_1"]),
                    ca2=p[f"ca2{h}"], cd2=p[f"cd2{h}"])
    return Circuit(cin_i=p["cin_i"], cin_q=p[f"cin_q_{trim}"], a=half("a"), b=half("b"), clip1=p["clip_1"],
                   clip2=p["clip_2"], offset=(p["os_cmpa"], p["os_cmpb"]))


@pytest.mark.parametrize("trim", [8, 3])
def test_mismatched_circuit_equals_swapped_loop(workdir, trim):
    """Charge by charge: every capacitor of both halves, the trim code's C_inQ, the comparator offsets (unequal, both
    signs) and the clip, from the parameter file, against swapped_loop on the same circuit."""
    p = mismatched()
    u = tones()
    outi, outq = model(u, workdir, params=p, trim=trim)
    circuit = as_circuit(p, trim)
    for r in range(len(u)):
        run = swapped_loop(u[r].real, u[r].imag, circuit, sel0=1, exc0=1)
        assert first_difference(outi[r], run.outi) is None, f"record {r}: OUTI differs first at {first_difference(outi[r], run.outi)}"
        assert first_difference(outq[r], run.outq) is None, f"record {r}: OUTQ differs first at {first_difference(outq[r], run.outq)}"


def frozen_equations(p, u_i, u_q):
    """The frozen loop's equations in volts (baciq_analog's header), ideal OTAs: A's capacitors take the I path's
    charges and hold x_Q, B's take the Q path's and hold x_I; C_out = c*_0, C_CP = c*_1. Written as the model sums
    them (ratio times voltage, carry + input + DAC): with mismatch a resonator's pole can sit outside the unit
    circle (C_CP/C_out > 1), where a rounding difference grows until a decision flips."""
    vref = p["vref"]
    xi1 = xq1 = xi2 = xq2 = 0.0
    n = u_i.size
    vi = np.empty(n, dtype=np.uint8)
    vq = np.empty(n, dtype=np.uint8)

    def r(c, cf):
        return p[c] / p[cf]
    for k in range(n):
        qi = 1 if xi2 >= p["os_cmpb"] else 0          # x_I sits on B, x_Q on A
        qq = 1 if xq2 >= p["os_cmpa"] else 0
        vi[k], vq[k] = qi, qq
        di, dq = 2 * qi - 1, 2 * qq - 1
        nq1 = r("c1a_1", "c1a_0") * xi1 + r("cin_i", "c1a_0") * u_i[k] - di * (2.0 * (r("cd1a", "c1a_0") * vref))
        ni1 = -(r("c1b_1", "c1b_0") * xq1) - r("cin_q_8", "c1b_0") * u_q[k] + dq * (2.0 * (r("cd1b", "c1b_0") * vref))
        nq2 = r("c2a_1", "c2a_0") * xi2 + r("ca2a", "c2a_0") * xi1 - di * (2.0 * (r("cd2a", "c2a_0") * vref))
        ni2 = -(r("c2b_1", "c2b_0") * xq2) - r("ca2b", "c2b_0") * xq1 + dq * (2.0 * (r("cd2b", "c2b_0") * vref))
        xi1, xq1 = min(max(ni1, -p["clip_1"]), p["clip_1"]), min(max(nq1, -p["clip_1"]), p["clip_1"])
        xi2, xq2 = min(max(ni2, -p["clip_2"]), p["clip_2"]), min(max(nq2, -p["clip_2"]), p["clip_2"])
    return vi, vq


def test_frozen_loop_with_mismatch_follows_its_equations(workdir):
    p = mismatched(seed=11)
    u = tones(2048)[:2]
    outi, outq = model(u, workdir, params=p, frozen=True)
    for r in range(len(u)):
        vi, vq = frozen_equations(p, FS_VOLTS * u[r].real, FS_VOLTS * u[r].imag)
        assert first_difference(outi[r], vi) is None and first_difference(outq[r], vq) is None


def copy_with_patch(tmp_path, patch):
    root = tmp_path / "src"
    for s in SOURCES:
        os.makedirs(root / os.path.dirname(s), exist_ok=True)
        shutil.copy(os.path.join(ROOT, s), root / s)
    r = subprocess.run(["patch", "-p1", "-i", os.path.join(CASES, patch)], cwd=root, capture_output=True, text=True)
    assert r.returncode == 0, f"the patch {patch} does not apply:\n{r.stdout}{r.stderr}"
    return str(root)


@pytest.mark.parametrize("patch", ["model_wrong_dac_sign.patch", "model_wrong_sel.patch"])
def test_wrong_wiring_differs(tmp_path, patch):
    """A deliberately wrong model (half B's DAC not chopped by its sigma; the input multiplexer routed the wrong way)
    must not give the reference loop's streams."""
    root = copy_with_patch(tmp_path, patch)
    u = tones()[:1]
    outi, outq = model(u, str(tmp_path / "work"), root=root)
    ri, rq = bits(reference_loop(u[0], A1, B1, A2, B2))
    assert np.mean(outi[0] != ri) > 0.1 and np.mean(outq[0] != rq) > 0.1
