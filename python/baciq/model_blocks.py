"""The model's block runs: `python3 -m baciq.model_blocks` (from the project root, as signoff's model bench runs it).

Runs the short ngspice block runs of the model at the corner and mismatch sample that signoff gives
($SIGNOFF_HEADER: the kit's corner or mismatch libraries, seed, temperature, supply; $SIGNOFF_NETLIST: the listed
cells), one after another, one thread each, in $SIGNOFF_DIR, and turns what they write into the parameters of the
real-number model. Prints each as `name = value` and writes $SIGNOFF_DIR/model_params.txt (`name value` a line, SI
units). Exits non-zero when a run fails, a figure is missing, unreadable, not finite or outside its sane range.

The decks (benches/model_*.sp, one block each; their headers say what they do):
  model_caps.sp  every capacitor of both halves, the input capacitors at the trim codes, the summing nodes' other
                 capacitance, the sampled noise of the Phi1 networks (.noise)
  model_ota.sp   OTA1 of both halves and OTA2: DC transfer (gain, output range, offset)
  model_net.sp   OTA1 and OTA2 in their Phi2 networks: closed-loop response (settling), input capacitance, noise
  model_cmp.sp   the comparators of both halves: input offset

Formulas (each with its test in tests/test_model_blocks.py):
  trim codes       C(code) = C(0) + sum over the set bits k of (C(2^k) - C(0))   (parallel branches)
  gain             A = d(out)/d(in) between neighbouring points of the DC transfer; a0 at zero output
  output range     where A has fallen to CLIP_FRACTION of a0, the nearer side to zero
  settling         two-pole closed loop fitted to the normalised response H(f)/H(f0): f_n where its phase has
                   turned by 90 degrees, zeta = 1 / (2 |H_n(f_n)|); the error left after t is the step
                   response's envelope exp(-zeta w_n t) / sqrt(1 - zeta^2) (zeta < 1) or the exact overdamped
                   step error (zeta >= 1)
  cubic            static stage 1: x + (C_sum / C_f) e(x) = a1 u, e(x) the OTA's input at output x (offset
                   removed); o(u) = (x(u) - x(-u)) / 2 at u = h, 2h; c1 = (8 o(h) - o(2h)) / (6 h),
                   c3 = (o(2h) - 2 o(h)) / (6 h^3), a3_1 = c3 / c1 (as benches/cubic.sp and baciq.post_cubic)
  noise            architecture section 5: differential, referred to the input, per sample and path:
                   2 [n_in + (C_D1/C_in)^2 n_dac1 + (C_out/C_in)^2 n_exch1] + n_ota1 / a1^2
                   + g / a1^2 { 2 [n_ca2 + (C_out2/C_a2)^2 n_exch2 + (C_D2/C_a2)^2 n_dac2] + n_ota2 / a2^2 }
                   n_* the .noise variances (V^2) across each sampling capacitor (per side) or the feedback
                   capacitors (differential); g = 2 - 2 sin(t)/t, t = 2 pi 250 kHz / 16 MHz: the band's mean of
                   |1 - j/z|^2, the first resonator's in-band suppression of what stage 2 adds (an input-referred
                   white noise with the same in-band power)
"""
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECKS = ("model_caps", "model_ota", "model_net", "model_cmp")

VREF = 0.4                 # VREFP - VREFN of the bench references (V)
CLIP_FRACTION = 0.1        # the output range ends where the incremental gain has fallen to this fraction of a0
T_PHI2 = 30.25e-9          # Phi2's width (31.75 ns to 62 ns of the 62.5 ns period; benches/stage1.inc)
T_SETTLE_ROW = 25e-9       # the settling row's reading time, for the comparison with benches/settle.sp
H_CUBIC = 0.2              # the -6 dBFS peak (V differential), as benches/cubic.sp
FS = 16e6
BAND_HALF = 250e3
NOISE_LOW_HZ = 1e6         # model_net.sp integrates its noise from here (documented there)

# sane ranges (SI): a figure outside fails the run. Capacitors: their design value +-20% (the kit's MIM corners are
# about +-10%, mismatch well under 1%); the rest: what a working circuit can give.
RANGES = {
    "cin_i": (0.40e-12, 0.60e-12), "cin_q": (0.38e-12, 0.62e-12),
    "c1": (2.22e-12, 3.34e-12), "cd1": (0.258e-12, 0.388e-12),
    "c2": (0.40e-12, 0.60e-12), "ca2": (0.282e-12, 0.423e-12), "cd2": (0.0655e-12, 0.0983e-12),
    "cs1": (1e-15, 2e-12), "cs2": (1e-15, 1e-12),
    "a0": (100.0, 1e6), "clip": (0.05, 1.2), "eps": (0.0, 0.05),
    "os_ota1": (-0.05, 0.05), "os_cmp": (-0.0235, 0.0235),
    "noise_v": (1e-6, 1e-2), "a3_1": (-1.0, 1.0), "vref": (0.39, 0.41),
}


class BlockError(Exception):
    """A block run that failed, or a figure that is missing, garbled or not sane."""


# ---------------------------------------------------------------- decks and runs

# The capacitor sizes of the design, read from its own level files (never copied into a deck): for each file, the
# instances and, for each, (the instance's parameter, the deck parameter of benches/model_caps.sp). Sides in um.
SIZE_SOURCES = {
    "spice/baciq_fe.spice": {
        "XCip": [("w", "cin_ip_w")], "XCin": [("w", "cin_in_w")],
        "XCqp": [("w", "cin_qp_w")], "XCqn": [("w", "cin_qn_w")],
        "XSTA": [("cf_w", "cf1a_w"), ("cd_w", "cd1a_w")], "XSTB": [("cf_w", "cf1b_w"), ("cd_w", "cd1b_w")],
    },
    "spice/baciq_be.spice": {
        "XCap": [("w", "ca2ap_w")], "XCan": [("w", "ca2an_w")],
        "XCbp": [("w", "ca2bp_w")], "XCbn": [("w", "ca2bn_w")],
        "XSTA": [("cf_w", "cf2a_w"), ("cd_w", "cd2a_w")], "XSTB": [("cf_w", "cf2b_w"), ("cd_w", "cd2b_w")],
    },
}


def instance_lines(text):
    """The element lines of a SPICE file, continuation lines joined, comments dropped: {NAME (upper): tokens}."""
    out = {}
    current = None
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if current is not None:
                out[current].extend(line[1:].split())
            continue
        tokens = line.split()
        current = tokens[0].upper()
        out[current] = tokens
    return out


def size_um(text, where):
    """A side as written in the design: '17.95u' (metres with the u suffix) or '43.0' (um)."""
    t = text.strip().lower()
    try:
        value = float(t[:-1]) if t.endswith("u") else float(t)
    except ValueError:
        raise BlockError(f"{where}: garbled size {text!r}") from None
    if not 0.5 <= value <= 200:
        raise BlockError(f"{where}: size {value} um is not a capacitor side")
    return value


def design_sizes(root=ROOT, sources=None):
    """The deck parameters of benches/model_caps.sp from the design's level files: {name: side in um}."""
    sizes = {}
    for rel, instances in (sources or SIZE_SOURCES).items():
        path = os.path.join(root, rel)
        try:
            with open(path) as f:
                lines = instance_lines(f.read())
        except OSError as exc:
            raise BlockError(f"{path}: {exc}") from None
        for inst, pairs in instances.items():
            tokens = lines.get(inst.upper())
            if tokens is None:
                raise BlockError(f"{rel}: no instance {inst}")
            params = dict(t.split("=", 1) for t in tokens if "=" in t)
            for key, name in pairs:
                if key not in params:
                    raise BlockError(f"{rel}: instance {inst} has no {key}=")
                sizes[name] = size_um(params[key], f"{rel} {inst} {key}")
    return sizes


def compose_deck(template_text, header, netlist, root=ROOT, sizes=None):
    """The deck to run: the template's title line, then the corner's header and the cells, the design's capacitor
    sizes as .param lines (design_sizes), then the template with its project-relative includes
    (`.include ../spice/X`) made absolute."""
    lines = template_text.splitlines()
    if not lines:
        raise BlockError("empty deck template")
    body = []
    for line in lines[1:]:
        m = re.match(r"^\s*\.include\s+\.\./(\S+)\s*$", line, re.I)
        if m:
            line = f".include {os.path.join(root, m.group(1))}"
        body.append(line)
    params = [f".param {name}={value:g}" for name, value in sorted((sizes or {}).items())]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + params + body) + "\n"


def run_deck(name, header, netlist, workdir, root=None):
    """Write benches/NAME.sp into workdir with the header, the cells and the design's capacitor sizes, run ngspice
    (one thread), return the CPU seconds it took. A non-zero exit, or an `Error` line in its log, fails. root: the
    project's root, by default the working directory (signoff starts a command there, also in a fault's copy of
    the project, whose files are the ones to read)."""
    root = root or os.getcwd()
    with open(os.path.join(root, "benches", name + ".sp")) as f:
        deck = compose_deck(f.read(), header, netlist, root, sizes=design_sizes(root))
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    log = os.path.join(workdir, name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=out, stderr=subprocess.STDOUT, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if proc.returncode != 0:
        raise BlockError(f"{name}: ngspice exited {proc.returncode} (log {log})")
    with open(log, errors="replace") as f:
        errors = [l.strip() for l in f if re.match(r"^\s*error\b", l, re.I)]
    if errors:
        raise BlockError(f"{name}: ngspice reported an error: {errors[0][:120]} (log {log})")
    return cpu


# ---------------------------------------------------------------- reading what the decks write

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BlockError(f"{where}: not finite: {text!r}")
    return value


def read_prints(path):
    """ngspice `print a b > file` lines, `name = value`, in order: a list of (name, value). Any other non-empty line
    is garbled and fails."""
    if not os.path.isfile(path):
        raise BlockError(f"{path}: missing (its run did not write it)")
    out = []
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            if not line.strip():
                continue
            m = re.fullmatch(r"\s*(?:\w+\.)*(\w+)\s*=\s*(\S+)\s*", line)
            if not m:
                raise BlockError(f"{path}:{lineno}: garbled line: {line.strip()[:80]!r}")
            out.append((m.group(1).lower(), _number(m.group(2), f"{path}:{lineno}")))
    if not out:
        raise BlockError(f"{path}: empty")
    return out


def read_named(path, names):
    """The values of NAMES in a print file, each exactly once."""
    found = {}
    for name, value in read_prints(path):
        if name in found:
            raise BlockError(f"{path}: {name} given twice")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise BlockError(f"{path}: missing {', '.join(missing)}")
    return found


def read_table(path, columns):
    """A wrdata table (one header line of names may lead): rows of numbers, COLUMNS each, all finite."""
    if not os.path.isfile(path):
        raise BlockError(f"{path}: missing (its run did not write it)")
    rows = []
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            if lineno == 1 and not re.match(r"^[-+0-9.]", parts[0]):
                continue
            if len(parts) != columns:
                raise BlockError(f"{path}:{lineno}: {len(parts)} columns, {columns} expected")
            rows.append([_number(p, f"{path}:{lineno}") for p in parts])
    if len(rows) < 3:
        raise BlockError(f"{path}: {len(rows)} rows")
    return np.array(rows)


def read_dc(workdir):
    """The OTA deck's two DC sweeps out from zero (ota_dc_neg.txt, ota_dc_pos.txt) as one table rising in VODT."""
    neg = read_table(os.path.join(workdir, "ota_dc_neg.txt"), 9)
    pos = read_table(os.path.join(workdir, "ota_dc_pos.txt"), 9)
    if not (neg[0, 0] == 0 and pos[0, 0] == 0 and np.all(np.diff(neg[:, 0]) < 0) and np.all(np.diff(pos[:, 0]) > 0)):
        raise BlockError("ota_dc_neg.txt / ota_dc_pos.txt: each sweep must start at VODT = 0 and run outwards")
    return np.vstack([neg[::-1], pos[1:]])


# ---------------------------------------------------------------- formulas

def trim_codes(c_at):
    """C(code) for codes 0-15 from C at codes 0, 1, 2, 4, 8 (a dict): each bit a parallel branch."""
    for code in (0, 1, 2, 4, 8):
        if code not in c_at:
            raise BlockError(f"trim code {code} not measured")
    base = c_at[0]
    return [base + sum(c_at[1 << k] - base for k in range(4) if code >> k & 1) for code in range(16)]


def dc_gain(out, inp):
    """(a0, clip, offset) of one OTA from its DC transfer, output difference OUT against input difference INP
    (arrays along the sweep): the incremental gain between neighbouring points, a0 at zero output (interpolated),
    the output range as the smaller |output| on either side at which the gain has fallen to CLIP_FRACTION a0, and
    the offset as the input at zero output."""
    out = np.asarray(out, float)
    inp = np.asarray(inp, float)
    if out.shape != inp.shape or out.size < 5:
        raise BlockError("DC transfer: too few points")
    d_out, d_in = np.diff(out), np.diff(inp)
    if np.any(d_out <= 0) or np.any(d_in <= 0):
        raise BlockError("DC transfer: not monotonic (output and input must both rise along the sweep)")
    gain = d_out / d_in
    mid = (out[1:] + out[:-1]) / 2
    if not (mid[0] < 0 < mid[-1]):
        raise BlockError("DC transfer: the sweep does not span zero output")
    a0 = float(np.interp(0.0, mid, gain))
    offset = float(np.interp(0.0, out, inp))
    level = CLIP_FRACTION * a0
    edges = []
    for side in (1, -1):
        idx = np.where(mid * side > 0)[0]
        idx = idx[np.argsort(np.abs(mid[idx]))]
        below = [i for i in idx if gain[i] < level]
        if not below:
            raise BlockError(f"DC transfer: the gain never falls to {CLIP_FRACTION:g} a0 on the "
                             f"{'positive' if side > 0 else 'negative'} side within the sweep")
        i = below[0]
        j = i - side           # the neighbour towards zero, above the level
        if j < 0 or j >= gain.size or gain[j] < level:
            raise BlockError("DC transfer: the gain falls below the level at the sweep's centre")
        edge = np.interp(level, [gain[i], gain[j]], [mid[i], mid[j]])
        edges.append(abs(float(edge)))
    return a0, min(edges), offset


def step_error(zeta, wn, t):
    """The two-pole closed loop's step error |1 - y(t)|: its envelope for zeta < 1, exact for zeta >= 1."""
    if zeta <= 0 or wn <= 0 or t < 0:
        raise BlockError(f"two-pole settling: zeta {zeta:g}, w_n {wn:g}, t {t:g}")
    if zeta < 1:
        return math.exp(-zeta * wn * t) / math.sqrt(1 - zeta * zeta)
    if zeta == 1:
        return (1 + wn * t) * math.exp(-wn * t)
    r = math.sqrt(zeta * zeta - 1)
    s1, s2 = -wn * (zeta - r), -wn * (zeta + r)
    return abs((s2 * math.exp(s1 * t) - s1 * math.exp(s2 * t)) / (s2 - s1))


def two_pole_fit(freq, h):
    """(zeta, w_n) of the closed loop from its response H (complex) over FREQ, normalised to the first point: w_n
    where the phase has turned by 90 degrees (interpolated in log f), zeta = 1 / (2 |H_n(f_n)|)."""
    freq = np.asarray(freq, float)
    hn = np.asarray(h, complex) / h[0]
    phase = np.unwrap(np.angle(hn))
    k = np.where(phase <= -math.pi / 2)[0]
    if k.size == 0 or k[0] == 0:
        raise BlockError("closed-loop response: its phase never turns by 90 degrees within the sweep")
    i = k[0]
    x = (phase[i - 1] + math.pi / 2) / (phase[i - 1] - phase[i])
    lf = math.log(freq[i - 1]) + x * (math.log(freq[i]) - math.log(freq[i - 1]))
    mag = math.exp(math.log(abs(hn[i - 1])) + x * (math.log(abs(hn[i])) - math.log(abs(hn[i - 1]))))
    return 1 / (2 * mag), 2 * math.pi * math.exp(lf)


def stage_cubic(out, inp, offset, a1, k_sum, h=H_CUBIC):
    """a3_1 of the static first stage: x + k_sum (e(x) - offset) = a1 u, with e(x) the OTA's input difference at
    output difference x (the DC transfer OUT, INP), solved for x at u = -2h, -h, h, 2h; then the cubic bench's
    odd-part formula. Returns a3_1 = c3 / c1 (1/V^2) on the input u."""
    out = np.asarray(out, float)
    ideal = out + k_sum * (np.asarray(inp, float) - offset)
    if np.any(np.diff(ideal) <= 0):
        raise BlockError("stage cubic: the stage's static transfer is not monotonic")
    x = {}
    for n in (-2, -1, 1, 2):
        target = a1 * n * h
        if not (ideal[0] < target < ideal[-1]):
            raise BlockError("stage cubic: the input levels leave the DC transfer's range")
        x[n] = float(np.interp(target, ideal, out))
    o1 = (x[1] - x[-1]) / 2
    o2 = (x[2] - x[-2]) / 2
    c1 = (8 * o1 - o2) / (6 * h)
    c3 = (o2 - 2 * o1) / (6 * h ** 3)
    if c1 <= 0:
        raise BlockError(f"stage cubic: input gain {c1:g} is not positive")
    return c3 / c1


def band_shaping():
    """g: the band's mean of |1 - j/z|^2 = 2 - 2 cos(theta) over theta = 2 pi df / fs, |df| <= 250 kHz."""
    t = 2 * math.pi * BAND_HALF / FS
    return 2 - 2 * math.sin(t) / t


def noise_total(n, caps):
    """Input-referred sampled noise variance (V^2 differential, per sample and path) from the .noise variances N
    (n_in, n_dac1, n_exch1, n_ota1, n_ca2, n_exch2, n_dac2, n_ota2) and the capacitors CAPS (cin, cf1, cd1, cf2,
    ca2, cd2), as in the module's docstring. Returns (total, terms) with each term already referred."""
    cin, cf1, cd1 = caps["cin"], caps["cf1"], caps["cd1"]
    cf2, ca2, cd2 = caps["cf2"], caps["ca2"], caps["cd2"]
    a1, a2 = cin / cf1, ca2 / cf2
    g = band_shaping()
    terms = {
        "input": 2 * n["n_in"],
        "dac1": 2 * (cd1 / cin) ** 2 * n["n_dac1"],
        "exchange1": 2 * (cf1 / cin) ** 2 * n["n_exch1"],
        "ota1": n["n_ota1"] / a1 ** 2,
        "stage2": g / a1 ** 2 * (2 * (n["n_ca2"] + (cf2 / ca2) ** 2 * n["n_exch2"] + (cd2 / ca2) ** 2 * n["n_dac2"])
                                 + n["n_ota2"] / a2 ** 2),
    }
    for key, value in n.items():
        if not value > 0:
            raise BlockError(f"noise: {key} = {value:g} is not positive")
    return sum(terms.values()), terms


# ---------------------------------------------------------------- the parameters

def figures(workdir):
    """The model's parameters (dict, SI) and notes (list of text lines) from the files the four decks wrote."""
    p, notes = {}, []
    # capacitors
    lines = read_prints(os.path.join(workdir, "caps_in.txt"))
    codes = {}
    for i in range(0, len(lines), 5):
        chunk = lines[i:i + 5]
        if [c[0] for c in chunk] != ["cc", "cip", "cin", "cqp", "cqn"]:
            raise BlockError("caps_in.txt: expected cc cip cin cqp cqn for each code")
        code = int(round(chunk[0][1]))
        if code in codes:
            raise BlockError(f"caps_in.txt: code {code} twice")
        codes[code] = {k: v for k, v in chunk[1:]}
    if 8 not in codes:
        raise BlockError("caps_in.txt: code 8 not measured")
    p["cin_i"] = (codes[8]["cip"] + codes[8]["cin"]) / 2
    for code, c in enumerate(trim_codes({k: (v["cqp"] + v["cqn"]) / 2 for k, v in codes.items()})):
        p[f"cin_q_{code}"] = c
    names = [f"c{h}{c}" for h in "ab" for c in ("1a1 1b1 1a2 1b2 1dp 1dn 2a1 2b1 2a2 2b2 2dp 2dn 2sp 2sn".split())]
    st = read_named(os.path.join(workdir, "caps_st.txt"), names)
    for h in "ab":
        p[f"c1{h}_0"] = (st[f"c{h}1a1"] + st[f"c{h}1b1"]) / 2
        p[f"c1{h}_1"] = (st[f"c{h}1a2"] + st[f"c{h}1b2"]) / 2
        p[f"cd1{h}"] = (st[f"c{h}1dp"] + st[f"c{h}1dn"]) / 2
        p[f"c2{h}_0"] = (st[f"c{h}2a1"] + st[f"c{h}2b1"]) / 2
        p[f"c2{h}_1"] = (st[f"c{h}2a2"] + st[f"c{h}2b2"]) / 2
        p[f"ca2{h}"] = (st[f"c{h}2sp"] + st[f"c{h}2sn"]) / 2
        p[f"cd2{h}"] = (st[f"c{h}2dp"] + st[f"c{h}2dn"]) / 2
    # the summing nodes: the whole node (the source delivers the current: its i() is negative) less its capacitors,
    # plus the OTA's input capacitance
    cs = read_named(os.path.join(workdir, "caps_cs.txt"), ["csn1", "csn2"])
    cin_ota = read_named(os.path.join(workdir, "net_cin.txt"), ["cin1", "cin2"])
    node1 = -cs["csn1"] - (p["c1a_0"] + p["c1a_1"] + p["cin_i"] + p["cd1a"])
    node2 = -cs["csn2"] - (p["c2a_0"] + p["c2a_1"] + p["ca2a"] + p["cd2a"])
    p["cs1"] = node1 + cin_ota["cin1"]
    p["cs2"] = node2 + cin_ota["cin2"]
    notes.append(f"summing node besides its capacitors: stage 1 switches and wires {node1 * 1e15:.1f} fF + OTA1 "
                 f"input {cin_ota['cin1'] * 1e15:.1f} fF; stage 2 {node2 * 1e15:.1f} fF + OTA2 input "
                 f"{cin_ota['cin2'] * 1e15:.1f} fF")
    # OTAs: DC transfer
    d = read_dc(workdir)
    ota = {}
    for k, tag in enumerate(("1a", "1b", "2a", "2b")):
        ota[tag] = dc_gain(d[:, 1 + 2 * k], d[:, 2 + 2 * k])
        notes.append(f"OTA{tag[0]} half {tag[1].upper()}: a0 {ota[tag][0]:.1f}, output range +-{ota[tag][1]:.3f} V "
                     f"(gain {CLIP_FRACTION:g} a0), offset {ota[tag][2] * 1e3:.3f} mV")
    p["a0_1"] = min(ota["1a"][0], ota["1b"][0])
    p["a0_2"] = min(ota["2a"][0], ota["2b"][0])
    p["clip_1"] = min(ota["1a"][1], ota["1b"][1])
    p["clip_2"] = min(ota["2a"][1], ota["2b"][1])
    p["os_ota1a"] = ota["1a"][2]
    p["os_ota1b"] = ota["1b"][2]
    # settling: two-pole fit of each stage's closed loop
    a = read_table(os.path.join(workdir, "net_ac.txt"), 5)
    for stage, col in (("1", 1), ("2", 3)):
        zeta, wn = two_pole_fit(a[:, 0], a[:, col] + 1j * a[:, col + 1])
        p[f"eps_{stage}"] = step_error(zeta, wn, T_PHI2)
        notes.append(f"stage {stage} closed loop: f_n {wn / 2 / math.pi / 1e6:.1f} MHz, zeta {zeta:.3f}; error "
                     f"{100 * step_error(zeta, wn, T_SETTLE_ROW):.4g}% at 25 ns, {100 * p['eps_' + stage]:.4g}% "
                     f"at the end of Phi2 ({T_PHI2 * 1e9:g} ns)")
    # comparators
    c = read_named(os.path.join(workdir, "cmp_os.txt"), ["os_cmpa", "os_cmpb", "highs_a", "highs_b"])
    for h in "ab":
        if not 1 <= c[f"highs_{h}"] <= 8:
            raise BlockError(f"comparator {h.upper()}: the search never saw it decide both ways "
                             f"({c['highs_' + h]:g} of 9 decisions high): the trip point is outside +-24 mV")
        p[f"os_cmp{h}"] = c[f"os_cmp{h}"]
    # noise
    nz = dict(read_named(os.path.join(workdir, "caps_noise.txt"),
                         ["n_in", "n_dac1", "n_exch1", "n_ca2", "n_exch2", "n_dac2"]))
    nz.update(read_named(os.path.join(workdir, "net_noise.txt"), ["n_ota1", "n_ota2"]))
    caps = {"cin": p["cin_i"], "cf1": p["c1a_0"], "cd1": p["cd1a"], "cf2": p["c2a_0"], "ca2": p["ca2a"],
            "cd2": p["cd2a"]}
    total, terms = noise_total(nz, caps)
    p["noise_v"] = math.sqrt(total)
    notes.append("noise (estimate from .noise), referred to the input, uV rms: " +
                 ", ".join(f"{k} {1e6 * math.sqrt(v):.1f}" for k, v in terms.items()) +
                 f"; total {1e6 * p['noise_v']:.1f}")
    # cubic of stage 1, static, from OTA1 of half A in stage 1's Phi2 feedback
    csum = p["c1a_0"] + p["c1a_1"] + p["cin_i"] + p["cd1a"] + p["cs1"]
    p["a3_1"] = stage_cubic(d[:, 1], d[:, 2], ota["1a"][2], p["cin_i"] / p["c1a_0"], csum / p["c1a_0"])
    p["vref"] = VREF
    return p, notes


ORDER = (["cin_i"] + [f"cin_q_{c}" for c in range(16)] +
         "c1a_0 c1a_1 c1b_0 c1b_1 cd1a cd1b c2a_0 c2a_1 c2b_0 c2b_1 ca2a ca2b cd2a cd2b cs1 cs2 a0_1 a0_2 "
         "clip_1 clip_2 eps_1 eps_2 os_ota1a os_ota1b os_cmpa os_cmpb noise_v a3_1 vref".split())


def _range_key(name):
    if name.startswith("cin_q_"):
        return "cin_q"
    m = re.fullmatch(r"(c1|c2)[ab]_[01]", name)
    if m:
        return m.group(1)
    for key in ("cd1", "cd2", "ca2", "os_ota1", "os_cmp"):
        if name.startswith(key):
            return key
    m = re.fullmatch(r"(a0|clip|eps)_[12]", name)
    if m:
        return m.group(1)
    return name


# A capacitor measured against its drawn size (sizes from design_sizes): the kit's MIM gives about 1.5 fF/um2 (its
# corners about +-10%); the input capacitors carry their trim array besides (about 4% at code 8). A measured value
# outside these ratios is a broken measurement, not a design choice: a capacitor whose size the design changes moves
# its expected value with it, so that a slip in a size reaches the model instead of stopping the run.
MIM_F_PER_UM2 = 1.5e-15
CAP_RATIO = (0.8, 1.35)


def drawn_side_keys(name):
    """The design_sizes keys whose drawn squares a measured capacitor is compared with (their mean area), or None
    for a parameter that is no capacitor."""
    if name == "cin_i":
        return ("cin_ip_w", "cin_in_w")
    if name.startswith("cin_q_"):
        return ("cin_qp_w", "cin_qn_w")
    m = re.fullmatch(r"c([12])([ab])_[01]", name)
    if m:
        return (f"cf{m.group(1)}{m.group(2)}_w",)
    m = re.fullmatch(r"cd([12])([ab])", name)
    if m:
        return (f"cd{m.group(1)}{m.group(2)}_w",)
    m = re.fullmatch(r"ca2([ab])", name)
    if m:
        return (f"ca2{m.group(1)}p_w", f"ca2{m.group(1)}n_w")
    return None


def validate(p, sizes=None):
    """Every parameter of ORDER present, finite and inside its sane range; the Q capacitor rising with the code.
    With sizes (design_sizes), each capacitor is held to its drawn size (CAP_RATIO of MIM_F_PER_UM2 times its
    area) in place of the fixed ranges."""
    for name in ORDER:
        if name not in p:
            raise BlockError(f"parameter {name} missing")
        value = p[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlockError(f"parameter {name} = {value!r} is not a finite number")
        keys = drawn_side_keys(name) if sizes is not None else None
        if keys:
            missing = [k for k in keys if k not in sizes]
            if missing:
                raise BlockError(f"parameter {name}: no drawn size {missing[0]}")
            drawn = MIM_F_PER_UM2 * sum(sizes[k] ** 2 for k in keys) / len(keys)
            lo, hi = CAP_RATIO[0] * drawn, CAP_RATIO[1] * drawn
        else:
            lo, hi = RANGES[_range_key(name)]
        if not lo <= value <= hi:
            raise BlockError(f"parameter {name} = {value:g} is outside its sane range [{lo:g}, {hi:g}]")
    q = [p[f"cin_q_{c}"] for c in range(16)]
    if any(b <= a for a, b in zip(q, q[1:])):
        raise BlockError("cin_q does not rise with the trim code")
    return p


def block_params(header, netlist, workdir, log=print):
    """Run the four block runs in WORKDIR with HEADER and NETLIST; return the validated parameters (dict)."""
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BlockError(f"{path}: no such file")
    os.makedirs(workdir, exist_ok=True)
    total = 0.0
    for name in DECKS:
        t0 = time.time()
        cpu = run_deck(name, header, netlist, workdir)
        total += cpu
        log(f"model_blocks: {name} took {cpu:.2f} CPU-s ({time.time() - t0:.2f} s)")
    log(f"model_blocks: all block runs {total:.2f} CPU-s")
    p, notes = figures(workdir)
    for line in notes:
        log(f"model_blocks: {line}")
    return validate(p, design_sizes(os.getcwd()))


def write_params(p, path):
    with open(path, "w") as f:
        for name in ORDER:
            f.write(f"{name} {p[name]:.10g}\n")


def main(environ=None):
    env = os.environ if environ is None else environ
    try:
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(k)]
        if missing:
            raise BlockError(f"{', '.join(missing)} not set: run as signoff's command bench")
        p = block_params(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                         log=lambda s: print(s, file=sys.stderr))
        write_params(p, os.path.join(env["SIGNOFF_DIR"], "model_params.txt"))
    except (BlockError, OSError) as exc:
        print(f"model_blocks: error: {exc}", file=sys.stderr)
        return 1
    for name in ORDER:
        print(f"{name} = {p[name]:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
