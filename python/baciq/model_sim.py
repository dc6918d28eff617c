"""Baciq model driver: runs the real-number SystemVerilog model (model/baciq_analog.sv around rtl/baciq_seq.sv,
top model/baciq_model.sv, bench model/tb_model.sv) in Icarus Verilog and returns its output streams.

    outi, outq = run_model(params, i_in, q_in, test="00", trim=8, frozen=False, seed=1, workdir=None, root=None)

params: a dict with exactly the names of PARAM_NAMES (SI units, as the block runs give them; a0_* and clip_* may be
float("inf")), or None for the ideal circuit (+ideal), or the path of a parameter file ("name value" lines), which
is handed to the model as it is. i_in, q_in: differential input volts, 1-D (one record) or 2-D (one record a row,
all run in one simulation, each from a reset and the all-zero state). Returns (outi, outq), arrays of 0/1 of the
inputs' shape: element n is OUTI(n), OUTQ(n) of architecture section 1 (the decision on x2(n), de-swapped with the
roles of sample n; model/tb_model.sv states the alignment). Sample 0 runs with SEL = 1 and EXC = 1, as the
sequencer registers them at the first rising edge after its reset (loops.controls with sel0 = 1, exc0 = 1).

The model is compiled once per workdir (default build/model under the project) and recompiled when a source
changes. Any failure raises ModelError: a compile error, a non-zero exit or a $fatal of the simulation (a missing,
unknown or garbled parameter among them), or an output file that is short, garbled or holds an unknown bit.

ideal_params() gives the ideal circuit in the names of PARAM_NAMES (loops.Circuit.ideal at the point of
python/baciq/coefficients.toml, no non-ideality), so that the file path can be checked against +ideal.
"""
import hashlib
import math
import os
import subprocess
import tempfile

import numpy as np

from .loops import TEST_CODES
from .search import load_result

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SOURCES = ("model/tb_model.sv", "model/baciq_model.sv", "model/baciq_analog.sv", "rtl/baciq_seq.sv")
DEFAULT_WORKDIR = os.path.join(ROOT, "build", "model")
CIN = 0.5e-12          # input capacitor of the ideal circuit, F
CF2 = 0.5e-12          # stage-2 feedback capacitor of the ideal circuit, F
VREF = 0.4             # VREFP - VREFN, V

PARAM_NAMES = (
    ("cin_i",) + tuple(f"cin_q_{k}" for k in range(16))
    + ("c1a_0", "c1a_1", "c1b_0", "c1b_1", "cd1a", "cd1b",
       "c2a_0", "c2a_1", "c2b_0", "c2b_1", "ca2a", "ca2b", "cd2a", "cd2b",
       "cs1", "cs2", "a0_1", "a0_2", "clip_1", "clip_2", "eps_1", "eps_2",
       "os_ota1a", "os_ota1b", "os_cmpa", "os_cmpb", "noise_v", "a3_1", "vref")
)
INF_ALLOWED = ("a0_1", "a0_2", "clip_1", "clip_2")


class ModelError(RuntimeError):
    """The model could not be compiled or run, or its output is not whole."""


def ideal_params():
    """The ideal circuit as a parameter dict: loops.Circuit.ideal at the coefficient point (C_in 0.5 pF,
    Cf1 = C_in/a1, Cd1 = b1 Cf1/2, Cf2 = 0.5 pF, Ca2 = a2 Cf2, Cd2 = b2 Cf2/2), infinite gain and range, no offset,
    settling error, noise or cubic term."""
    point = load_result()["point"]
    a1, b1, a2, b2 = point["a1"], point["b1"], point["a2"], point["b2"]
    cf1 = CIN / a1
    p = {"cin_i": CIN}
    p.update({f"cin_q_{k}": CIN for k in range(16)})
    for h in "ab":
        p[f"c1{h}_0"] = p[f"c1{h}_1"] = cf1
        p[f"cd1{h}"] = b1 * cf1 / 2
        p[f"c2{h}_0"] = p[f"c2{h}_1"] = CF2
        p[f"ca2{h}"] = a2 * CF2
        p[f"cd2{h}"] = b2 * CF2 / 2
        p[f"os_ota1{h}"] = 0.0
        p[f"os_cmp{h}"] = 0.0
    p.update(cs1=0.0, cs2=0.0, a0_1=math.inf, a0_2=math.inf, clip_1=math.inf, clip_2=math.inf, eps_1=0.0,
             eps_2=0.0, noise_v=0.0, a3_1=0.0, vref=VREF)
    return {k: p[k] for k in PARAM_NAMES}


def format_params(params):
    """The parameter file's text for a dict with exactly the names of PARAM_NAMES (values exact: repr)."""
    if not isinstance(params, dict):
        raise ModelError(f"parameters must be a dict, not {type(params).__name__}")
    unknown = sorted(set(params) - set(PARAM_NAMES))
    missing = [k for k in PARAM_NAMES if k not in params]
    if unknown:
        raise ModelError(f"unknown model parameter(s): {', '.join(unknown)}")
    if missing:
        raise ModelError(f"missing model parameter(s): {', '.join(missing)}")
    lines = ["# baciq model parameters (SI units)"]
    for k in PARAM_NAMES:
        v = params[k]
        if isinstance(v, bool) or not isinstance(v, (int, float, np.integer, np.floating)):
            raise ModelError(f"model parameter {k} = {v!r} is not a number")
        v = float(v)
        if math.isnan(v) or (math.isinf(v) and not (k in INF_ALLOWED and v > 0)):
            raise ModelError(f"model parameter {k} = {v!r} is not finite")
        lines.append(f"{k} {'inf' if math.isinf(v) else repr(v)}")
    return "\n".join(lines) + "\n"


def _digest(root):
    h = hashlib.sha256()
    h.update(root.encode() + b"\0")
    for s in SOURCES:
        with open(os.path.join(root, s), "rb") as f:
            h.update(s.encode() + b"\0" + f.read() + b"\0")
    return h.hexdigest()


def compile_model(workdir=None, root=None):
    """Compile the model into workdir (once; again when a source changes). root: the tree that holds model/ and
    rtl/ (default: this project). Returns the path of the vvp file."""
    root = os.path.abspath(root or ROOT)
    workdir = os.path.abspath(workdir or DEFAULT_WORKDIR)
    os.makedirs(workdir, exist_ok=True)
    vvp = os.path.join(workdir, "baciq_model.vvp")
    stamp = os.path.join(workdir, "baciq_model.sha256")
    digest = _digest(root)
    if os.path.exists(vvp) and os.path.exists(stamp):
        with open(stamp) as f:
            if f.read().strip() == digest:
                return vvp
    fd, tmp = tempfile.mkstemp(prefix="baciq_model.", suffix=".vvp", dir=workdir)
    os.close(fd)
    cmd = ["iverilog", "-g2012", "-o", tmp] + [os.path.join(root, s) for s in SOURCES]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True)
    except OSError as exc:
        os.unlink(tmp)
        raise ModelError(f"cannot run iverilog: {exc}") from None
    if r.returncode != 0:
        os.unlink(tmp)
        raise ModelError(f"iverilog failed ({r.returncode}):\n{r.stdout}{r.stderr}")
    os.replace(tmp, vvp)
    with open(stamp + ".tmp", "w") as f:
        f.write(digest + "\n")
    os.replace(stamp + ".tmp", stamp)
    return vvp


def _inputs(i_in, q_in):
    try:
        i_in = np.asarray(i_in, dtype=float)
        q_in = np.asarray(q_in, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"inputs are not numeric: {exc}") from None
    if i_in.shape != q_in.shape:
        raise ModelError(f"I and Q inputs differ in shape: {i_in.shape} and {q_in.shape}")
    if i_in.ndim not in (1, 2) or i_in.shape[-1] == 0 or i_in.size == 0:
        raise ModelError(f"inputs must be 1-D or 2-D with at least one sample, not shape {i_in.shape}")
    if not (np.all(np.isfinite(i_in)) and np.all(np.isfinite(q_in))):
        raise ModelError("an input sample is not finite")
    return i_in, q_in


def read_output(path, records, samples):
    """OUTI and OUTQ (records x samples, uint8) from the bench's output file; raises ModelError unless the file
    holds exactly the records announced, each of `samples` lines of two bits, and its end line."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as exc:
        raise ModelError(f"no model output: {exc}") from None
    out = np.empty((records, samples, 2), dtype=np.uint8)
    r, n, ended = -1, 0, False
    for no, line in enumerate(lines, 1):
        if ended:
            raise ModelError(f"{path}:{no}: text after the end line")
        if line.startswith("#"):
            words = line[1:].split()
            if words[:1] == ["record"]:
                if r >= 0 and n != samples:
                    raise ModelError(f"{path}: record {r} has {n} samples, not {samples}")
                r, n = r + 1, 0
                if words[1:] != [str(r)] or r >= records:
                    raise ModelError(f"{path}:{no}: unexpected record line {line!r}")
            elif words[:1] == ["end"]:
                if words[1:] != [str(records), str(samples)]:
                    raise ModelError(f"{path}:{no}: end line {line!r} does not match {records} x {samples}")
                ended = True
            continue
        words = line.split()
        if r < 0 or n >= samples or len(words) != 2 or any(w not in ("0", "1") for w in words):
            raise ModelError(f"{path}:{no}: garbled or unexpected line {line!r}")
        out[r, n] = (int(words[0]), int(words[1]))
        n += 1
    if not ended or r != records - 1 or n != samples:
        raise ModelError(f"{path}: output is short ({r + 1} records, {n} samples in the last; "
                         f"{records} x {samples} expected, end line {'seen' if ended else 'missing'})")
    return out[..., 0], out[..., 1]


def run_model(params, i_in, q_in, test="00", trim=8, frozen=False, seed=1, workdir=None, root=None):
    """Run the model on the input records; returns (outi, outq) of the inputs' shape (bits 0/1). root: the tree
    that holds model/ and rtl/ (default: this project)."""
    if test not in TEST_CODES:
        raise ModelError(f"TEST must be one of {TEST_CODES}, not {test!r}")
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim <= 15:
        raise ModelError(f"trim must be a code 0-15, not {trim!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 2 ** 31:
        raise ModelError(f"seed must be a positive 32-bit integer, not {seed!r}")
    i_in, q_in = _inputs(i_in, q_in)
    shape = i_in.shape
    i2, q2 = i_in.reshape(-1, shape[-1]), q_in.reshape(-1, shape[-1])
    records, samples = i2.shape
    vvp = compile_model(workdir, root)
    workdir = os.path.dirname(vvp)
    with tempfile.TemporaryDirectory(prefix="run.", dir=workdir) as tmp:
        fin = os.path.join(tmp, "in.txt")
        fout = os.path.join(tmp, "out.txt")
        np.savetxt(fin, np.column_stack([i2.reshape(-1), q2.reshape(-1)]), fmt="%.17g")
        args = ["vvp", "-n", vvp, f"+in={fin}", f"+out={fout}", f"+samples={samples}", f"+records={records}",
                f"+test={test}", f"+trim={int(trim)}", f"+seed={int(seed)}"]
        if frozen:
            args.append("+frozen")
        if params is None:
            args.append("+ideal")
        elif isinstance(params, (str, os.PathLike)):
            if not os.path.isfile(params):
                raise ModelError(f"no parameter file {params}")
            args.append(f"+params={os.path.abspath(params)}")
        else:
            fpar = os.path.join(tmp, "params.txt")
            with open(fpar, "w") as f:
                f.write(format_params(params))
            args.append(f"+params={fpar}")
        try:
            r = subprocess.run(args, capture_output=True, text=True, cwd=tmp)
        except OSError as exc:
            raise ModelError(f"cannot run vvp: {exc}") from None
        log = r.stdout + r.stderr
        if r.returncode != 0 or "FATAL" in log or "ERROR" in log:
            raise ModelError(f"model simulation failed (exit {r.returncode}):\n{log[-2000:]}")
        outi, outq = read_output(fout, records, samples)
    return outi.reshape(shape), outq.reshape(shape)
