"""Comparator offset budget: `python3 -m baciq.offset_budget` prints the worst-record SNDR of the swapped loop
(python/baciq/loops.py, ideal capacitors at the coefficient search's point, states clipped at 0.4 V differential)
with comparator offsets added in both halves, against the same loop without offsets.

An offset v_os in a half's comparator decides 1 where x2 >= v_os (x2 in volts differential at OTA2's outputs). The
records: 16,384 samples after 1,024 of warm-up, Blackman-Harris, the -6 dBFS complex tone at three odd bins near
4.125 MHz and one 48 kHz above 4 MHz (the search's bins), three phases each (12 records). The budget is the largest offset of the
grid for which every case (both halves at +v, +v and +v, -v, and one half alone at +-v) keeps its worst record
within BUDGET_COST_DB of the loop without offsets.
"""
import sys

import numpy as np

from . import spectrum
from .loops import Circuit, swapped_loop
from .search import TONE_BINS, load_result

N_RECORD = 16384
WARMUP = 1024
PHASES = (0.3, 2.4, 4.5)
CLIP_V = 0.4                         # OTA output range, volts differential (the search's 1.0 full scale)
BUDGET_COST_DB = 1.0                 # SNDR that the comparators' offsets may cost in the worst record; the worst
                                     # record of equal loops scatters by about 0.5 dB, so a finer bar is not resolved
GRID_MV = (5, 10, 15, 20)


def cases(v):
    """Offset pairs (half A, half B), volts: both alike, opposite, and each half alone, both signs."""
    return [(v, v), (v, -v), (v, 0.0), (-v, 0.0), (0.0, v), (0.0, -v)]


def worst_sndr(offset, point=None, bins=TONE_BINS, phases=PHASES, n_record=N_RECORD, warmup=WARMUP):
    """The worst in-band SNDR (dB) over bins and phases of the swapped loop with comparator offsets (A, B) in V."""
    p = point or load_result()["point"]
    n = np.arange(n_record + warmup)
    worst = np.inf
    for k in bins:
        for ph in phases:
            u = 0.5 * np.exp(1j * (2 * np.pi * k * n / n_record + ph))
            c = Circuit.ideal(p["a1"], p["b1"], p["a2"], p["b2"], clip1=CLIP_V, clip2=CLIP_V)
            c.offset = tuple(offset)
            run = swapped_loop(u.real, u.imag, c)
            y = spectrum.complex_stream(run.outi[warmup:], run.outq[warmup:])
            worst = min(worst, spectrum.sndr_db(y, k))
    return worst


def budget(grid_mv=GRID_MV, cost_db=BUDGET_COST_DB, log=print):
    """The largest offset (mV) of grid_mv whose every case stays within cost_db of the offset-free worst record."""
    ref = worst_sndr((0.0, 0.0))
    log(f"no offset: worst record {ref:.2f} dB")
    kept = 0
    for mv in sorted(grid_mv):
        figures = [worst_sndr(o) for o in cases(mv * 1e-3)]
        log(f"{mv} mV: worst record per case " + ", ".join(f"{f:.2f}" for f in figures) + " dB")
        if min(figures) < ref - cost_db:
            break
        kept = mv
    return kept, ref


def main(argv=None):
    kept, ref = budget()
    print(f"offset_budget_mv = {kept}")
    return 0 if kept > 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
