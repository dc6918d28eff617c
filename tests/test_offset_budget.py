"""The comparator offset in the swapped loop and the budget taken from it."""
import numpy as np

from baciq import offset_budget
from baciq.loops import Circuit, swapped_loop
from baciq.search import load_result

P = load_result()["point"]
SHORT = dict(bins=(1057,), phases=(0.3,), n_record=4096, warmup=512)


def test_offset_moves_the_decision_threshold():
    # states clipped at 0.4 V: an offset of 1 V (beyond any state) makes that half's comparator decide 0 always,
    # and -1 V decide 1 always
    n = 64
    c = Circuit.ideal(P["a1"], P["b1"], P["a2"], P["b2"], clip1=0.4, clip2=0.4)
    c.offset = (1.0, -1.0)
    run = swapped_loop(np.full(n, 0.1), np.zeros(n), c)
    assert run.q_a.max() == 0 and run.q_b.min() == 1
    c.offset = (-1.0, 1.0)
    run = swapped_loop(np.full(n, 0.1), np.zeros(n), c)
    assert run.q_a.min() == 1 and run.q_b.max() == 0


def test_zero_offset_is_the_plain_loop():
    u = 0.5 * np.exp(1j * 2 * np.pi * 1057 / 4096 * np.arange(600))
    c = Circuit.ideal(P["a1"], P["b1"], P["a2"], P["b2"])
    plain = swapped_loop(u.real, u.imag, c)
    c.offset = (0.0, 0.0)
    again = swapped_loop(u.real, u.imag, c)
    assert np.array_equal(plain.outi, again.outi) and np.array_equal(plain.outq, again.outq)


def test_large_offset_costs_sndr_and_small_does_not():
    ref = offset_budget.worst_sndr((0.0, 0.0), **SHORT)
    assert ref > 45
    # 0.1 V is half of the state range: a loss of many dB in either order of the halves
    assert offset_budget.worst_sndr((0.1, -0.1), **SHORT) < ref - 6
    assert offset_budget.worst_sndr((-0.1, 0.1), **SHORT) < ref - 6
    assert offset_budget.worst_sndr((0.002, -0.002), **SHORT) > ref - 1.5


def test_budget_stops_at_the_first_costly_offset():
    # a grid given out of order whose larger value costs far more than allowed: the budget is the smaller one
    def fake(offset, **kw):
        return 50.0 if max(abs(o) for o in offset) < 0.05 else 30.0
    orig = offset_budget.worst_sndr
    offset_budget.worst_sndr = fake
    try:
        kept, ref = offset_budget.budget(grid_mv=(100, 5), cost_db=0.5, log=lambda s: None)
    finally:
        offset_budget.worst_sndr = orig
    assert (kept, ref) == (5, 50.0)
