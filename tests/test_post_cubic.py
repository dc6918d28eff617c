"""The cubic bench's post-processing: known polynomials, the order of the levels, and bad files."""
import math
import re

import pytest

from baciq import post_cubic as pc

H = pc.H_VOLTS


def outputs(c0, c1, c2, c3, h=H):
    """x(u) = c0 + c1 u + c2 u^2 + c3 u^3 at u = -2h, -h, +h, +2h."""
    x = lambda u: c0 + c1 * u + c2 * u * u + c3 * u ** 3
    return {"xm2": x(-2 * h), "xm1": x(-h), "xp1": x(h), "xp2": x(2 * h)}


def write(path, text):
    path.write_text(text)
    return str(path)


def test_known_cubic():
    # c3 h^2 / (4 c1) = 0.5 * 0.04 / (4 * 0.18) = 0.02778: -31.13 dBc; even terms and the offset drop out
    gain, dbc = pc.measure(outputs(0.05, 0.18, 0.3, 0.5))
    assert gain == pytest.approx(0.18, rel=1e-9)
    assert dbc == pytest.approx(20 * math.log10(0.5 * H * H / (4 * 0.18)), abs=1e-6)
    assert dbc == pytest.approx(-31.13, abs=0.01)


def test_factor_of_two_in_cubic_moves_6_db():
    _, a = pc.measure(outputs(0, 0.18, 0, 0.01))
    _, b = pc.measure(outputs(0, 0.18, 0, 0.02))
    assert b - a == pytest.approx(6.02, abs=0.01)


def test_negative_cubic_reads_the_same_level():
    _, a = pc.measure(outputs(0, 0.18, 0, 0.01))
    _, b = pc.measure(outputs(0, 0.18, 0, -0.01))
    assert a == pytest.approx(b, abs=1e-9)


def test_levels_in_swapped_order_fail():
    x = outputs(0, 0.18, 0, 0.01)
    swapped = {"xm2": x["xp2"], "xm1": x["xp1"], "xp1": x["xm1"], "xp2": x["xm2"]}
    with pytest.raises(pc.PostError, match="not positive"):
        pc.measure(swapped)


def test_exactly_linear_fails():
    with pytest.raises(pc.PostError, match="exactly zero"):
        pc.measure({"xm2": -0.4, "xm1": -0.2, "xp1": 0.2, "xp2": 0.4})


def test_reads_ngspice_print(tmp_path):
    text = "tran1.tran1.xm2 = 1.596300e-01\ntran2.tran2.xm1 = 1.945700e-01\ntran3.tran3.xp1 = 2.644400e-01\ntran4.xp2 = 2.993700e-01\n"
    x = pc.load_values(write(tmp_path / "cubic.txt", text))
    assert x == {"xm2": 0.15963, "xm1": 0.19457, "xp1": 0.26444, "xp2": 0.29937}


@pytest.mark.parametrize("text, message", [
    ("xm2 = 0.1\nxm1 = 0.2\nxp1 = 0.3\n", "missing xp2"),
    ("xm2 = 0.1\nxm1 = 0.2\nxp1 = 0.3\nxp2 = oops\n", "not a number"),
    ("xm2 = 0.1\nxm1 = 0.2\nxp1 = 0.3\nxp2 = nan\n", "not finite"),
    ("xm2 = 0.1\nxm1 = 0.2\nxm1 = 0.2\nxp1 = 0.3\nxp2 = 0.4\n", "twice"),
    ("xm2 = 0.1\nxm1 = 0.2\nError: no such vector\nxp2 = 0.4\n", "garbled"),
    ("xm2 = 0.1\nxm1 = 0.2\nxq1 = 0.3\nxp2 = 0.4\n", "unexpected"),
])
def test_bad_files_fail(tmp_path, text, message):
    with pytest.raises(pc.PostError, match=message):
        pc.load_values(write(tmp_path / "cubic.txt", text))


def test_main_without_file_fails(tmp_path, capsys):
    assert pc.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "no such file" in capsys.readouterr().err
    assert pc.main({}) == 1


def test_main_prints_figures(tmp_path, capsys):
    x = outputs(0.03, 0.175, 0.1, 0.02)
    write(tmp_path / "cubic.txt", "".join(f"{k} = {v:.9e}\n" for k, v in x.items()))
    assert pc.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    out = capsys.readouterr().out
    assert "gain_a1 = 0.17500" in out
    assert re.search(r"cubic_dbc = -\d+\.\d\d", out)
