"""Baciq loops, written like their equations.

Units: full scale (0 dBFS) is a complex tone of amplitude 1, I = cos and Q = sin, each 0.4 V differential peak
(VREFP - VREFN). u = I + jQ and v = vI + j vQ (vI, vQ = +-1) are in full-scale units; a state in volts is
x_volts = 0.4 * x_fs.

Reference loop (conventional, cross-coupled):

    x1(n+1) = j [ x1(n) + a1 u(n) - b1 v(n) ]
    x2(n+1) = j [ x2(n) + a2 x1(n) - b2 v(n) ]        v(n) = sgn Re x2(n) + j sgn Im x2(n),  sgn 0 = +1

With b2 = 2 a2 b1 the linear NTF is (1 - j/z)^2 and STF = -(a1/b1) z^-2.

Swapped loop (the circuit, charge by charge): halves A and B trade the I and Q roles every sample; each state is a
real differential voltage x = V(OUTP) - V(OUTN) on an OTA output. A capacitor C whose far plate steps by dV while
its near plate sits on summing node INN changes x by -(C/Cf) dV; on INP by +(C/Cf) dV (Cf: the feedback capacitor
of this sample). Every charge that enters a half's summing node takes that half's sigma (DR1).
"""
from dataclasses import dataclass, field

import numpy as np

FS_VOLTS = 0.4                 # full scale, V differential peak on I and on Q
VREFP, VREFN = 0.80, 0.40      # DAC plates only ever at VREFP or VREFN (DR12)
TEST_CODES = ("00", "01", "10", "11")


def sgn(x):
    """sgn with sgn 0 = +1, elementwise."""
    return np.where(np.asarray(x) >= 0, 1.0, -1.0)


def _clip(x, level):
    if level is None:
        return x
    return np.clip(x.real, -level, level) + 1j * np.clip(x.imag, -level, level)


def reference_loop(u, a1, b1, a2, b2, clip1=None, clip2=None, rotation=1j, states=False):
    """Run the reference loop on u (complex, full-scale units, time on the last axis).

    Coefficients are numbers or arrays that broadcast against u.shape[:-1], so that many records (tones, phases,
    coefficient spreads) run side by side. clip1, clip2: the OTA output range of each stage in full-scale units,
    applied to Re and Im of x1(n+1), x2(n+1) (None: no clipping). rotation = 1j is the bandpass loop; rotation = 1
    gives the low-pass prototype, NTF (1 - 1/z)^2, on Re and Im apart.

    Returns v(n) (complex, +-1 +-j, same shape as u); with states=True also x1(n) and x2(n), the states that
    v(n) and the update of sample n see.
    """
    u = np.asarray(u, dtype=complex)
    if u.ndim == 0 or u.shape[-1] == 0:
        raise ValueError("reference_loop: u must hold at least one sample on its last axis")
    n_samples = u.shape[-1]
    shape = u.shape[:-1]
    a1, b1, a2, b2 = (np.broadcast_to(np.asarray(c, dtype=float), shape) for c in (a1, b1, a2, b2))
    ut = np.moveaxis(u, -1, 0)                  # time first: each step reads one contiguous slice
    v = np.empty(ut.shape, dtype=complex)
    if states:
        x1_rec = np.empty(ut.shape, dtype=complex)
        x2_rec = np.empty(ut.shape, dtype=complex)
    x1 = np.zeros(shape, dtype=complex)
    x2 = np.zeros(shape, dtype=complex)
    for n in range(n_samples):
        vn = sgn(x2.real) + 1j * sgn(x2.imag)
        v[n] = vn
        if states:
            x1_rec[n] = x1
            x2_rec[n] = x2
        x1, x2 = (_clip(rotation * (x1 + a1 * ut[n] - b1 * vn), clip1),
                  _clip(rotation * (x2 + a2 * x1 - b2 * vn), clip2))
    v = np.moveaxis(v, 0, -1)
    if states:
        return v, np.moveaxis(x1_rec, 0, -1), np.moveaxis(x2_rec, 0, -1)
    return v


def bits(v):
    """Streams of a complex +-1 +-j output as 0/1 bits: (OUTI, OUTQ)."""
    v = np.asarray(v)
    return (v.real > 0).astype(np.uint8), (v.imag > 0).astype(np.uint8)


# ---------------------------------------------------------------------------------------------------------------
# Swapped loop


def controls(n_samples, test="00", sel0=0, exc0=0):
    """The sequencer's selects for samples 0..n_samples-1: SEL, SIGA, SIGB, EXC (arrays of 0/1).

    SEL = 0: A plays I, B plays Q; SEL = 1: the reverse. SIGx = 1: that half applies sigma = -1 (charges enter
    crossed). Normal (TEST 00 and 11): SEL toggles every sample, the half playing I has sigma = +1 and the one
    playing Q sigma = -1, so SIGA = SEL and SIGB = not SEL. TEST 01 holds SEL = 0, TEST 10 holds SEL = 1, both with
    SIGA = SIGB = 0. EXC toggles every sample in every code (DR4).
    """
    if test not in TEST_CODES:
        raise ValueError(f"controls: TEST must be one of {TEST_CODES}, not {test!r}")
    n = np.arange(n_samples)
    exc = (exc0 + n) % 2
    if test in ("00", "11"):
        sel = (sel0 + n) % 2
        siga, sigb = sel.copy(), 1 - sel
    else:
        sel = np.full(n_samples, 0 if test == "01" else 1)
        siga = np.zeros(n_samples, dtype=int)
        sigb = np.zeros(n_samples, dtype=int)
    return sel, siga, sigb, exc


def deswap(q_a, q_b, sel):
    """OUTI(n) = q_A(n) if SEL(n) = 0 else q_B(n); OUTQ(n) the other one (DR2: the roles of the sample that the
    decision belongs to, i.e. the decision on x2_h(n), taken at the end of Phi2(n-1), goes with SEL(n))."""
    q_a, q_b, sel = (np.asarray(a) for a in (q_a, q_b, sel))
    return np.where(sel == 0, q_a, q_b).astype(np.uint8), np.where(sel == 0, q_b, q_a).astype(np.uint8)


def to_reference(x_a, x_b, sel):
    """Map the halves' states (volts) to the reference state (full-scale units).

    At SEL(n) = 0: Re x(n) = +A(n), Im x(n) = +B(n); at SEL(n) = 1: Re x(n) = +B(n), Im x(n) = +A(n). Both signs
    are +: the half that plays I in sample n enters with sigma = +1 and so hands +Re of its bracket to the other
    role in sample n+1, where j y has Im = +Re y; the half that plays Q hands -Im y = Re (j y) (sigma = -1).
    """
    x_a, x_b, sel = (np.asarray(a) for a in (x_a, x_b, sel))
    return np.where(sel == 0, x_a + 1j * x_b, x_b + 1j * x_a) / FS_VOLTS


@dataclass
class Half:
    """The capacitors of one half, in farads. c1 and c2 are the exchange pairs of stage 1 and stage 2 (feedback
    capacitor and carry capacitor, trading places every sample by EXC); cd1, cd2 the DAC pairs; ca2 the stage-2
    sampling pair. A pair's P and N capacitors are taken equal."""
    c1: tuple
    cd1: float
    c2: tuple
    ca2: float
    cd2: float


@dataclass
class Wiring:
    """Which charges take the half's sigma. The design (DR1) has all of them; the others are sign errors that the
    equivalence test must reject. q_input_crossed: the Q input capacitors are wired crossed (P capacitor to INP),
    so that the Q input enters the half playing Q with that half's sigma = -1."""
    carry_sigma: bool = True
    dac_sigma: bool = True
    sample_sigma: bool = True
    q_input_crossed: bool = True


@dataclass
class Circuit:
    """The swapped modulator's capacitors: C_in fixed to I and to Q (trim scales cin_q), halves A and B, the OTA
    output ranges clip1, clip2 (volts differential, None: no clipping), the wiring, and the comparators' input
    offsets (volts differential, half A and half B: a comparator decides 1 where x2 >= its offset)."""
    cin_i: float
    cin_q: float
    a: Half
    b: Half
    clip1: float = None
    clip2: float = None
    wiring: Wiring = field(default_factory=Wiring)
    offset: tuple = (0.0, 0.0)

    @classmethod
    def ideal(cls, a1, b1, a2, b2, cin=0.5e-12, cf2=0.5e-12, clip1=None, clip2=None, wiring=None):
        """Equal, exact capacitors: Cf1 = Cin/a1, Cd1 = b1 Cf1/2, Ca2 = a2 Cf2, Cd2 = b2 Cf2/2.

        The DAC arithmetic: a DAC pair moves its far plates by 2 x 0.4 V = 2 full scale each Phi2, so
        Cd1 * 0.8 V = b1 * Cf1 * 0.4 V gives Cd1 = b1 Cf1 / 2 (likewise Cd2)."""
        cf1 = cin / a1

        def half():
            return Half(c1=(cf1, cf1), cd1=b1 * cf1 / 2, c2=(cf2, cf2), ca2=a2 * cf2, cd2=b2 * cf2 / 2)
        return cls(cin_i=cin, cin_q=cin, a=half(), b=half(), clip1=clip1, clip2=clip2, wiring=wiring or Wiring())


def pair(c, cf, dv_p, dv_n, crossed):
    """Change of x = V(OUTP) - V(OUTN) (volts) from a capacitor pair whose far plates step by dv_p (P capacitor)
    and dv_n (N capacitor). Straight: P capacitor on INN, N capacitor on INP; crossed: P on INP, N on INN.
    On INN a step dV changes x by -(C/Cf) dV, on INP by +(C/Cf) dV."""
    if crossed:
        return (c / cf) * dv_p - (c / cf) * dv_n
    return -(c / cf) * dv_p + (c / cf) * dv_n


def _limit(x, level):
    return x if level is None else min(max(x, -level), level)


@dataclass
class SwappedRun:
    outi: np.ndarray     # de-swapped streams, bits 0/1
    outq: np.ndarray
    q_a: np.ndarray      # comparator decisions of each half, bits 0/1
    q_b: np.ndarray
    sel: np.ndarray
    a1: np.ndarray       # states at sample n (volts differential), before the update of sample n
    a2: np.ndarray
    b1: np.ndarray
    b2: np.ndarray


def swapped_loop(i_in, q_in, circuit, test="00", sel0=0, exc0=0):
    """Run the swapped loop on the I and Q inputs (real arrays, full-scale units) charge by charge.

    Per sample n, for each half h with its sigma (SIG_h = 1: sigma = -1) and its decision q_h = [x2_h(n) > 0]:
      stage 1, Cf = the new feedback capacitor (EXC picks which of c1 holds x1(n) and which takes over):
        carry:  the capacitor holding x1(n) becomes a transfer capacitor: output plate OUTP -> VCMO (-x/2 on P,
                +x/2 on N), summing plate on its own node (sigma = +1) or on the other (sigma = -1):
                gives sigma * (Cold/Cnew) * x1(n)
        input:  Phi1 plates at VCMI +- u/2, Phi2 both at VCMI: steps -u/2 (P) and +u/2 (N); the I capacitors are
                straight, the Q capacitors crossed, on the half that plays that role in this sample
        DAC1:   P plate VREFP -> VREFN (-0.4 V), N plate VREFN -> VREFP (+0.4 V); crossed when SIG_h XOR q_h
      stage 2: the same carry with c2, the sample of x1_h(n) on ca2 (steps -x1/2, +x1/2; straight for sigma = +1,
               crossed for sigma = -1), and DAC2 with DAC1's sign rule.
    A decision tie (x2 exactly 0, which only the all-zero start gives) decides 1, as sgn 0 = +1 in the reference.
    TEST 11 runs with both input pairs at common mode (u = 0).
    """
    i_in = np.asarray(i_in, dtype=float)
    q_in = np.asarray(q_in, dtype=float)
    if i_in.shape != q_in.shape or i_in.ndim != 1:
        raise ValueError("swapped_loop: I and Q must be 1-D arrays of one length")
    n_samples = i_in.size
    sel, siga, sigb, exc = controls(n_samples, test, sel0, exc0)
    if test == "11":
        i_in = np.zeros(n_samples)
        q_in = np.zeros(n_samples)
    w = circuit.wiring
    halves = {"A": circuit.a, "B": circuit.b}
    offset = {"A": circuit.offset[0], "B": circuit.offset[1]}
    x1 = {"A": 0.0, "B": 0.0}
    x2 = {"A": 0.0, "B": 0.0}
    rec = {k: np.empty(n_samples) for k in ("A1", "A2", "B1", "B2")}
    q = {"A": np.empty(n_samples, dtype=np.uint8), "B": np.empty(n_samples, dtype=np.uint8)}
    dv_dac = (VREFN - VREFP, VREFP - VREFN)               # (P, N) far-plate steps of a DAC pair, every Phi2
    for n in range(n_samples):
        plays_i = {"A": sel[n] == 0, "B": sel[n] == 1}
        sig = {"A": siga[n], "B": sigb[n]}
        new1, new2 = {}, {}
        for h, cap in halves.items():
            rec[h + "1"][n] = x1[h]
            rec[h + "2"][n] = x2[h]
            qh = 0 if x2[h] < offset[h] else 1
            q[h][n] = qh
            crossed = bool(sig[h])
            old, new = cap.c1[exc[n]], cap.c1[1 - exc[n]]
            s1 = pair(old, new, -x1[h] / 2, x1[h] / 2, crossed and w.carry_sigma)
            if plays_i[h]:
                u_v = FS_VOLTS * i_in[n]
                s1 += pair(circuit.cin_i, new, -u_v / 2, u_v / 2, False)
            else:
                u_v = FS_VOLTS * q_in[n]
                s1 += pair(circuit.cin_q, new, -u_v / 2, u_v / 2, w.q_input_crossed)
            s1 += pair(cap.cd1, new, *dv_dac, (crossed and w.dac_sigma) != bool(qh))
            old2, new2_ = cap.c2[exc[n]], cap.c2[1 - exc[n]]
            s2 = pair(old2, new2_, -x2[h] / 2, x2[h] / 2, crossed and w.carry_sigma)
            s2 += pair(cap.ca2, new2_, -x1[h] / 2, x1[h] / 2, crossed and w.sample_sigma)
            s2 += pair(cap.cd2, new2_, *dv_dac, (crossed and w.dac_sigma) != bool(qh))
            new1[h] = _limit(s1, circuit.clip1)
            new2[h] = _limit(s2, circuit.clip2)
        x1, x2 = new1, new2
    outi, outq = deswap(q["A"], q["B"], sel)
    return SwappedRun(outi=outi, outq=outq, q_a=q["A"], q_b=q["B"], sel=sel,
                      a1=rec["A1"], a2=rec["A2"], b1=rec["B1"], b2=rec["B2"])
