"""Tests of the image measurement and the trim search (python/baciq/image.py)."""
import numpy as np
import pytest

from baciq import image, loops, spectrum

N = 4096
K = 1057            # 4.1287 MHz, odd, in band


def tones(n, k, a_minus, a_plus):
    t = np.arange(n)
    return a_minus * np.exp(-2j * np.pi * k * t / n) + a_plus * np.exp(2j * np.pi * k * t / n)


@pytest.mark.parametrize("e", [0.01, -0.01, 0.003j])
def test_leak_known_answer_keeps_sign(e):
    y = tones(N, K, 0.5, 0.5 * e)
    assert image.leak(y, K) == pytest.approx(0.5 * e, abs=1e-9)


def test_leak_reads_plus_f_not_minus_f():
    y = tones(N, K, 0.005, 0.5)
    assert image.leak(y, K) == pytest.approx(0.5, abs=1e-9)


def test_leak_bad_inputs_fail():
    with pytest.raises(ValueError):
        image.leak(tones(N, K, 0.5, 0.01), 100)          # out of band
    with pytest.raises(ValueError):
        image.leak(None, K)


def test_line_zero_known_answer():
    codes = [0, 15]
    leaks = [(0.004 + 0.001j) * (c - 6.3) for c in codes]
    assert image.line_zero(codes, leaks) == pytest.approx(6.3, abs=1e-9)
    with pytest.raises(ValueError):
        image.line_zero([3, 3], [0.1, 0.2])
    with pytest.raises(ValueError):
        image.line_zero([0, 15], [0.1, 0.1])


@pytest.mark.parametrize("zero", [2.2, 6.6, 13.9])
def test_search_finds_the_code_nearest_zero(zero):
    runs = []

    def run_leak(c):
        runs.append(c)
        return 0.002 * (c - zero) + 0.0001j       # a residual quadrature part that no code removes

    chosen, leaks = image.search(run_leak)
    assert chosen == int(round(zero))
    assert runs[:2] == [0, 15] and len(runs) <= 5


def test_search_on_the_swapped_loop_with_a_q_gain_error():
    """The python swapped loop with C_inQ 1.3% high at code 8 and a 0.4% step a code: the leak's sign follows the
    error, the search lands on code 8 - 1.3/0.4 = 4.75 (4 or 5), and rejection there beats code 8 by over 10 dB;
    at code 8 it reads 20 log10(2 / 0.013) = 43.7 dB."""
    import tomllib
    from importlib.resources import files
    p = tomllib.loads((files("baciq") / "coefficients.toml").read_text())["point"]
    n, warm = 4096, 256
    t = np.arange(n + warm)
    u_minus = 0.5 * np.exp(-2j * np.pi * K * t / n)
    u_plus = np.conj(u_minus)

    def run(code, u):
        c = loops.Circuit.ideal(p["a1"], p["b1"], p["a2"], p["b2"])
        c.cin_q = c.cin_i * (1.013 + 0.004 * (code - 8))
        r = loops.swapped_loop(u.real, u.imag, c)
        return spectrum.complex_stream(r.outi[warm:], r.outq[warm:])

    chosen, leaks = image.search(lambda code: image.leak(run(code, u_minus), K))
    assert chosen in (4, 5)
    assert leaks[0].real * leaks[15].real < 0                   # the leak changes sign across the range
    rej8 = image.rejection_db(run(8, u_plus), run(8, u_minus), K)
    rej = image.rejection_db(run(chosen, u_plus), run(chosen, u_minus), K)
    assert rej8 == pytest.approx(20 * np.log10(2 / 0.013), abs=1.5)
    assert rej > rej8 + 10
