"""Overload recovery on the model (DR8): bursts at 0 and +3 dBFS, then the -6 dBFS tone.

Both stages clip at 0.22 V differential (clip_1 = clip_2, the +-0.22 V state window of architecture section 5), the
rest of the circuit ideal. Records: 512 samples of the -6 dBFS tone, a 2,048-sample burst of the same tone at 0 or
+3 dBFS, RECOVERY = 256 samples, then 4,096 analysed samples (Hann) of the -6 dBFS tone; four tone bins near
4.1 MHz (one at 4.05 MHz) by two phases. Stated figure: 256 samples after the burst ends, the in-band SNDR (noise
power averaged over the eight records) is back to no more than 1 dB under that of the burst-free records over the
same samples. The measurement resolves no finer than its window, and eight such windows of one loop spread by about
+-1 dB among themselves (a record after a burst may read higher), so the bound is one-sided; the coefficient search
put the reference loop's recovery at 184 (0 dBFS) and 212 (+3 dBFS) samples. Run here: 53.43 dB burst-free,
53.89 dB after 0 dBFS, 54.57 dB after +3 dBFS. Contrast: the same loop without the clip does not come back from
+3 dBFS (-6.7 dB).
"""
import numpy as np
import pytest

from baciq import spectrum
from baciq.loops import FS_VOLTS
from baciq.model_sim import ideal_params, run_model

CLIP = 0.22                       # V differential, both stages
WARM, BURST, RECOVERY, W = 512, 2048, 256, 4096
N_REC = WARM + BURST + RECOVERY + W
BINS = (1057, 1061, 1069, 1037)   # of 4096: 4.1289, 4.1445, 4.1758, 4.0508 MHz
PHASES = (0.3, 2.4)
AMP = 0.5                         # -6 dBFS
BURSTS = {"0dBFS": 1.0, "+3dBFS": 10 ** (3 / 20)}


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


def records(burst_amp):
    """(records, bins): the tone coherent in the analysed window, at burst_amp during the burst (None: none)."""
    m = np.arange(N_REC) - (N_REC - W)
    env = np.full(N_REC, AMP)
    if burst_amp is not None:
        env[WARM:WARM + BURST] = burst_amp
    rows = [env * np.exp(1j * (2 * np.pi * k * m / W + ph)) for k in BINS for ph in PHASES]
    return np.array(rows), [k for k in BINS for _ in PHASES]


def sndr_db(outi, outq, ks):
    """In-band SNDR of the analysed windows, noise power averaged over the records (dB)."""
    rel = []
    for r, k in enumerate(ks):
        sndr, level = spectrum.measure(spectrum.complex_stream(outi[r, -W:], outq[r, -W:]), k)
        rel.append(10 ** (-sndr / 10))
    return -10 * np.log10(np.mean(rel))


def clipped(clip):
    p = ideal_params()
    p.update(clip_1=clip, clip_2=clip)
    return p


def run(params, groups, workdir):
    """Run several groups of records in one simulation; returns one (outi, outq) a group."""
    u = np.concatenate(groups)
    outi, outq = run_model(params, FS_VOLTS * u.real, FS_VOLTS * u.imag, workdir=workdir)
    out, i = [], 0
    for g in groups:
        out.append((outi[i:i + len(g)], outq[i:i + len(g)]))
        i += len(g)
    return out


def test_dr8_recovery_within_256_samples(workdir):
    clean, ks = records(None)
    bursts = [records(a)[0] for a in BURSTS.values()]
    results = run(clipped(CLIP), [clean] + bursts, workdir)
    ref = sndr_db(*results[0], ks)
    assert 50 < ref < 57, f"burst-free SNDR {ref:.2f} dB"
    for name, out in zip(BURSTS, results[1:]):
        after = sndr_db(*out, ks)
        assert after >= ref - 1.0, f"{name} burst: {after:.2f} dB against {ref:.2f} dB burst-free"


def test_dr8_without_clip_no_recovery(workdir):
    """The contrast that gives the test its teeth: unclipped, a +3 dBFS burst drives the states away and the loop
    is still overloaded 256 samples (and 4,096 more) after the burst."""
    u, ks = records(BURSTS["+3dBFS"])
    (outi, outq), = run(clipped(float("inf")), [u], workdir)
    assert sndr_db(outi, outq, ks) < 30
