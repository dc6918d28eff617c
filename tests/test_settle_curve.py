"""Tests of the settling curve's reading (python/baciq/settle_curve.py)."""
import math

import numpy as np
import pytest

from baciq import settle_curve as sc


def step_file(tmp_path, tau=3e-9, xb=-0.137, xs=0.23):
    t = np.linspace(0, sc.T_SETTLED + 10e-9, 20001)
    x = np.where(t < sc.T_STEP, xb, xs + (xb - xs) * np.exp(-np.maximum(t - sc.T_STEP, 0) / tau))
    f = tmp_path / "settle_step.txt"
    np.savetxt(f, np.column_stack([t, x]))
    return f


@pytest.mark.parametrize("tau", [2e-9, 4e-9])
def test_error_at_25_ns_known_answer(tmp_path, tau):
    t, x = sc.load(step_file(tmp_path, tau))
    assert sc.error_pct(t, x, sc.T_READ) == pytest.approx(100 * math.exp(-25e-9 / tau), rel=0.01)


def test_sign_of_the_step_does_not_matter(tmp_path):
    t, x = sc.load(step_file(tmp_path, 3e-9, xb=0.23, xs=-0.137))
    assert sc.error_pct(t, x, sc.T_READ) == pytest.approx(100 * math.exp(-25 / 3), rel=0.01)


def test_garbled_or_short_files_fail(tmp_path):
    f = tmp_path / "s.txt"
    f.write_text("0 0.1\n1e-9 x\n")
    with pytest.raises(ValueError):
        sc.load(f)
    f.write_text("".join(f"{i * 1e-9} 0.1\n" for i in range(20)))
    with pytest.raises(ValueError):
        sc.load(f)
    assert sc.main([str(tmp_path / "none.txt"), str(tmp_path / "p.png")]) == 1
