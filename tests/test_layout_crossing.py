"""The crossing check of the drawn first stage (layout/crossing_check.py): the drawn layout passes; a copy with an
I input wire planted over a Q input one fails, as do a copy with an input net's label removed and a missing or
unreadable GDS. The layout is drawn afresh into a temporary folder by layout/baciq_fe.py (about 5 s); KLayout's
Python ($PYTHON_EXE) and the kit ($PDK_ROOT) must be there, or the tests fail."""
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PY = os.environ.get('PYTHON_EXE', '')


def run(*args):
    assert PY and os.path.exists(PY), 'PYTHON_EXE (python with the klayout module) is not set or not there'
    return subprocess.run([PY] + list(args), cwd=ROOT, capture_output=True, text=True, timeout=600)


def check(gds):
    return run('layout/crossing_check.py', str(gds))


@pytest.fixture(scope='module')
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp('fe') / 'baciq_fe.gds'
    r = run('layout/baciq_fe.py', str(gds))
    assert r.returncode == 0, r.stdout + r.stderr
    assert gds.exists()
    return gds


def test_drawn_layout_passes(drawn):
    r = check(drawn)
    assert r.returncode == 0, r.stdout + r.stderr
    assert 'PASS' in r.stdout and '14 I input nets' in r.stdout and '14 Q input nets' in r.stdout


def test_planted_crossing_is_caught(drawn, tmp_path):
    bad = tmp_path / 'crossing.gds'
    p = run('tests/cases/layout_crossing_plant.py', 'crossing', str(drawn), str(bad))
    assert p.returncode == 0, p.stdout + p.stderr
    r = check(bad)
    assert r.returncode == 1, r.stdout + r.stderr
    assert 'overlaps a Q input shape' in r.stdout and 'PASS' not in r.stdout


def test_unlabelled_input_net_fails(drawn, tmp_path):
    bad = tmp_path / 'unlabel.gds'
    p = run('tests/cases/layout_crossing_plant.py', 'unlabel', str(drawn), str(bad))
    assert p.returncode == 0, p.stdout + p.stderr
    r = check(bad)
    assert r.returncode == 1 and 'INQP' in r.stdout and 'PASS' not in r.stdout


def test_missing_gds_fails(tmp_path):
    r = check(tmp_path / 'none.gds')
    assert r.returncode == 1 and 'cannot read' in r.stdout and 'PASS' not in r.stdout


def test_unreadable_gds_fails(tmp_path):
    junk = tmp_path / 'junk.gds'
    junk.write_bytes(b'not a layout\x00\x01')
    r = check(junk)
    assert r.returncode == 1 and 'PASS' not in r.stdout
