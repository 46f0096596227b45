import argparse
import math
import sys
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# vt is taken at 300 K unless a temperature is given
T_REF = 300.0
RS = 50.0


def _finite(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0.0:
        raise ValueError(f"{name} must be above zero, got {value:g}")
    return value


def _non_negative(name, value):
    value = _finite(name, value)
    if value < 0.0:
        raise ValueError(f"{name} must not be negative, got {value:g}")
    return value


def _coupling(k):
    k = _finite("k", k)
    if not 0.0 < k < 1.0:
        raise ValueError(f"k must lie strictly between 0 and 1, got {k:g}")
    return k


def thermal_voltage(temperature=T_REF):
    return BOLTZMANN * _positive("temperature", temperature) / CHARGE


def transconductance(ic, temperature=T_REF):
    return _positive("ic", ic) / thermal_voltage(temperature)


def secondary_inductance(l1, k, n):
    """L2 = (n/k)^2 L1, the transformer's definition of n."""
    l1 = _positive("L1", l1)
    k = _coupling(k)
    n = _positive("n", n)
    return (n / k) ** 2 * l1


# lossless relations of the paper

@dataclass(frozen=True)
class InductiveMatch:
    gm: float
    cap: float
    le: float
    lb: float


@dataclass(frozen=True)
class LosslessMatch:
    k: float
    e: float
    d: float
    l1: float
    l2: float
    n: float

    @property
    def loop_gain(self):
        return self.k ** 2 / self.n

    @property
    def stable(self):
        return self.loop_gain < 1.0


def inductive_match(ic, ft, f0, rs=RS, temperature=T_REF):
    """LE = Rs/wT and LB from w0^2 (LB + LE) C = 1, with C = gm/wT."""
    gm = transconductance(ic, temperature)
    omega_t = 2.0 * math.pi * _positive("ft", ft)
    omega_0 = 2.0 * math.pi * _positive("f0", f0)
    rs = _positive("rs", rs)

    cap = gm / omega_t
    le = rs / omega_t
    lb = 1.0 / (omega_0 ** 2 * cap) - le
    if lb <= 0.0:
        raise ValueError(f"no base inductance matches: LE alone resonates below f0 (LB = {lb:.3g} H)")
    return InductiveMatch(gm=gm, cap=cap, le=le, lb=lb)


def feedback_needed_lossless(ic, ft, f0, rs=RS, temperature=T_REF):
    """The paper's D = 1 - gm Rs (w0/wT)^2, the k^2/n of Eq. 11."""
    gm = transconductance(ic, temperature)
    ratio = _positive("f0", f0) / _positive("ft", ft)
    return 1.0 - gm * _positive("rs", rs) * ratio ** 2


def lossless_match(ic, ft, f0, k, rs=RS, temperature=T_REF):
    """Eqs. 10 and 11: wT (1 - k^2) L1 = Rs and k^2/n = D."""
    k = _coupling(k)
    omega_t = 2.0 * math.pi * _positive("ft", ft)
    rs = _positive("rs", rs)

    d = feedback_needed_lossless(ic, ft, f0, rs, temperature)
    if d <= 0.0:
        raise ValueError(f"D = {d:.3g} is not positive, so the match needs negative feedback")

    e = rs / omega_t
    l1 = e / (1.0 - k ** 2)
    n = k ** 2 / d
    return LosslessMatch(k=k, e=e, d=d, l1=l1, l2=secondary_inductance(l1, k, n), n=n)


def lossless_input_impedance(l1, k, n, ic, ft, f0, polarity=1, temperature=T_REF):
    """Eq. 7 with Cmu = 0; polarity +1 is the slightly positive feedback of Section 3.2."""
    l1 = _positive("L1", l1)
    k = _coupling(k)
    n = _positive("n", n)
    if polarity not in (1, -1):
        raise ValueError(f"polarity must be +1 or -1, got {polarity!r}")
    gm = transconductance(ic, temperature)
    omega_t = 2.0 * math.pi * _positive("ft", ft)
    omega_0 = 2.0 * math.pi * _positive("f0", f0)

    real = omega_t * (1.0 - k ** 2) * l1
    reactance = (omega_0 / omega_t) * real + (omega_t / omega_0) / gm * (polarity * k ** 2 / n - 1.0)
    return complex(real, reactance)


# lossy relations of the design

def iip3_dbm(ic, gm_match, rs=RS, junction_weight=1.0, temperature=T_REF):
    """First-order IIP3 (available source power) of a degenerated bipolar stage at match.

    The source EMF is vs = w vbe + z ic, with w the EMF per volt of junction voltage
    at fixed ic. With vbe = VT ln(1 + ic/Ic) the cubic term puts the intercept at
    vs^2 = 4 (Ic/Gm)^3 / (|w| VT), that is P = (Ic/Gm)^3 / (2 Rs VT |w|).
    It keeps only the junction's cubic term, so the second-order products at DC
    and 2 f0 are assumed not to return to the junction.
    """
    ic = _positive("ic", ic)
    gm_match = _positive("Gm", gm_match)
    rs = _positive("rs", rs)
    junction_weight = _positive("junction weight", junction_weight)
    vt = thermal_voltage(temperature)

    power = (ic / gm_match) ** 3 / (2.0 * rs * vt * junction_weight)
    return 10.0 * math.log10(power / 1e-3)


@dataclass(frozen=True)
class LossyMatch:
    ic: float
    gm: float
    cap: float
    omega_t: float
    omega_0: float
    rs: float
    rb: float
    re: float
    k: float
    q: float
    rsense: float
    af: float
    l1: float
    r1: float
    n: float
    l2: float
    d_needed: float
    feedback_factor: float
    junction_weight: float
    iip3_dbm: float

    @property
    def ft(self):
        return self.omega_t / (2.0 * math.pi)

    @property
    def y(self):
        return self.omega_0 * self.cap * self.rs

    @property
    def a(self):
        return self.omega_t / self.omega_0

    @property
    def loop_gain(self):
        return self.k ** 2 / self.n

    @property
    def feedback_given(self):
        return self.loop_gain * self.feedback_factor

    @property
    def gm_match(self):
        return self.gm / (2.0 * self.y)

    @property
    def shot_noise_share(self):
        return self.y ** 2 / (2.0 * self.gm * self.rs)

    @property
    def stable(self):
        return self.d_needed < 1.0 and self.loop_gain < 1.0

    # the two parts of D' = 1 - device term + loss term
    @property
    def device_term(self):
        return self.y ** 2 / (self.gm * self.rs)

    @property
    def loss_term(self):
        return self.y / ((1.0 - self.k ** 2) * self.q)

    @property
    def loop_gain_at_match(self):
        """|LG| of Eq. 8 with the feedback at D', where gm R w0/wT is y once R = Rs."""
        return math.sqrt((self.d_needed ** 2 + self.y ** 2) / (1.0 + self.y ** 2))

    @property
    def q_for_unit_feedback(self):
        """Winding Q at which D' falls to 1, with the device and bias unchanged."""
        return self.gm * self.rs / ((1.0 - self.k ** 2) * self.y)

    @property
    def y_for_unit_feedback(self):
        """Larger root of D' = 1 in y, with gm and Q unchanged; below it D' stays above 1."""
        return self.gm * self.rs / ((1.0 - self.k ** 2) * self.q)

    def input_impedance(self, polarity=1):
        """Zin = rb + Ze + (1 + gm Ze - D) / (j w0 C), Ze the primary's leakage branch and re."""
        if polarity not in (1, -1):
            raise ValueError(f"polarity must be +1 or -1, got {polarity!r}")
        emitter = complex(self.r1 + self.re, self.omega_0 * (1.0 - self.k ** 2) * self.l1)
        feedback = polarity * self.feedback_given
        return self.rb + emitter + (1.0 + self.gm * emitter - feedback) / complex(0.0, self.omega_0 * self.cap)


def _device(ic, ft, cap, temperature):
    gm = transconductance(ic, temperature)
    if (ft is None) == (cap is None):
        raise ValueError("give exactly one of ft and cap for Q1")
    if cap is None:
        omega_t = 2.0 * math.pi * _positive("ft", ft)
        cap = gm / omega_t
    else:
        cap = _positive("cap", cap)
        omega_t = gm / cap
    return gm, cap, omega_t


def lossy_match(ic, k, q, rsense, af, f0, ft=None, cap=None, rs=RS, rb=0.0, re=0.0,
                cap_diffusion=0.0, temperature=T_REF):
    """Match with the primary's loss R1 = w0 L1 / Q, rb, re, Rsense and the follower's gain.

    cap is Q1's total B-E capacitance. cap_diffusion is the part of it whose charge
    follows ic, which only moves the IIP3 estimate.
    """
    gm, cap, omega_t = _device(ic, ft, cap, temperature)
    k = _coupling(k)
    q = _positive("Q", q)
    rsense = _non_negative("rsense", rsense)
    af = _positive("af", af)
    omega_0 = 2.0 * math.pi * _positive("f0", f0)
    rs = _positive("rs", rs)
    rb = _non_negative("rb", rb)
    re = _non_negative("re", re)
    cap_diffusion = _non_negative("cap_diffusion", cap_diffusion)
    if cap_diffusion > cap:
        raise ValueError(f"cap_diffusion ({cap_diffusion:.3g} F) exceeds the total B-E capacitance ({cap:.3g} F)")

    # real part, with R1 carried to the left side
    margin = rs - rb - re
    if margin <= 0.0:
        raise ValueError(f"rb + re ({rb + re:g} ohm) leave no real part for the primary to supply")
    l1 = margin / (omega_t * (1.0 - k ** 2) + omega_0 / q)
    r1 = omega_0 * l1 / q

    # imaginary part
    y = omega_0 * cap * rs
    d_needed = 1.0 - y ** 2 / (gm * rs) + y / ((1.0 - k ** 2) * q)
    if d_needed <= 0.0:
        raise ValueError(f"D' = {d_needed:.3g} is not positive, so the match needs negative feedback")

    # the cascode carries Q1's current, so gm2 = gm
    feedback_factor = (1.0 + gm * rsense) * af
    n = k ** 2 * feedback_factor / d_needed
    l2 = secondary_inductance(l1, k, n)

    cap_linear = cap - cap_diffusion
    weight = abs(complex(1.0 - omega_0 ** 2 * cap_linear * (1.0 - k ** 2) * l1,
                         omega_0 * cap_linear * (rs + rb + r1 + re)))
    gm_match = gm / (2.0 * y)

    return LossyMatch(
        ic=ic, gm=gm, cap=cap, omega_t=omega_t, omega_0=omega_0, rs=rs, rb=rb, re=re,
        k=k, q=q, rsense=rsense, af=af, l1=l1, r1=r1, n=n, l2=l2,
        d_needed=d_needed, feedback_factor=feedback_factor, junction_weight=weight,
        iip3_dbm=iip3_dbm(ic, gm_match, rs, weight, temperature),
    )


# command line

FIRST_CUT = {
    "ic": 12.0,
    "cap": 4.7,
    "k": 0.4,
    "q": 10.0,
    "rsense": 12.0,
    "af": 0.85,
    "rb": 0.5,
    "re": 0.0,
    "f0": 2.44,
    "rs": 50.0,
    "cdiff": 0.0,
    "temp": T_REF,
}


def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def _positive_arg(text):
    value = _number(text)
    if value <= 0.0:
        raise argparse.ArgumentTypeError(f"must be above zero: {text!r}")
    return value


def _non_negative_arg(text):
    value = _number(text)
    if value < 0.0:
        raise argparse.ArgumentTypeError(f"must not be negative: {text!r}")
    return value


def _coupling_arg(text):
    value = _number(text)
    if not 0.0 < value < 1.0:
        raise argparse.ArgumentTypeError(f"must lie strictly between 0 and 1: {text!r}")
    return value


def _device_options(parser):
    parser.add_argument("--ic", type=_positive_arg, default=FIRST_CUT["ic"], help="Q1 collector current, mA")
    device = parser.add_mutually_exclusive_group()
    device.add_argument("--ft", type=_positive_arg, help="Q1 transit frequency, GHz (sets C = gm/wT)")
    device.add_argument("--cap", type=_positive_arg, help="Q1 total B-E capacitance, pF (default 4.7)")
    parser.add_argument("--q", type=_positive_arg, default=FIRST_CUT["q"], help="winding Q at f0")
    parser.add_argument("--rsense", type=_non_negative_arg, default=FIRST_CUT["rsense"], help="ohm")
    parser.add_argument("--af", type=_positive_arg, default=FIRST_CUT["af"], help="follower gain into the secondary")
    parser.add_argument("--rb", type=_non_negative_arg, default=FIRST_CUT["rb"], help="Q1 base resistance, ohm")
    parser.add_argument("--re", type=_non_negative_arg, default=FIRST_CUT["re"], help="Q1 emitter resistance, ohm")
    parser.add_argument("--f0", type=_positive_arg, default=FIRST_CUT["f0"], help="GHz")
    parser.add_argument("--rs", type=_positive_arg, default=FIRST_CUT["rs"], help="source resistance, ohm")
    parser.add_argument("--cdiff", type=_non_negative_arg, default=FIRST_CUT["cdiff"],
                        help="diffusion part of C, pF (IIP3 estimate only)")
    parser.add_argument("--temp", type=_positive_arg, default=FIRST_CUT["temp"], help="temperature, K")


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m calc.tfd", allow_abbrev=False,
                                     description="Transformer-feedback degeneration design calculator.")
    commands = parser.add_subparsers(dest="command", metavar="command", required=True)

    first_cut = commands.add_parser("first-cut", allow_abbrev=False, help="lossy match at one k")
    _device_options(first_cut)
    first_cut.add_argument("--k", type=_coupling_arg, default=FIRST_CUT["k"], help="coupling factor")

    sweep = commands.add_parser("sweep", allow_abbrev=False, help="lossy match over several k")
    _device_options(sweep)
    sweep.add_argument("--k", type=_coupling_arg, nargs="+", required=True, help="coupling factors")

    commands.add_parser("example", allow_abbrev=False, help="the paper's Tables 1 and 2, computed")
    return parser


def _match(options, k):
    cap = options.cap
    if options.ft is None and cap is None:
        cap = FIRST_CUT["cap"]
    return lossy_match(
        ic=options.ic * 1e-3,
        k=k,
        q=options.q,
        rsense=options.rsense,
        af=options.af,
        f0=options.f0 * 1e9,
        ft=None if options.ft is None else options.ft * 1e9,
        cap=None if cap is None else cap * 1e-12,
        rs=options.rs,
        rb=options.rb,
        re=options.re,
        cap_diffusion=options.cdiff * 1e-12,
        temperature=options.temp,
    )


def _table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    lines = []
    for index, row in enumerate(cells):
        lines.append("  ".join(cell.rjust(width) if column else cell.ljust(width)
                               for column, (cell, width) in enumerate(zip(row, widths))).rstrip())
        if index == 0:
            lines.append("  ".join("-" * width for width in widths))
    return "\n".join(lines)


def _first_cut(options):
    match = _match(options, options.k)
    residual = match.input_impedance()
    rows = [
        ("Ic", f"{match.ic * 1e3:.2f}", "mA"),
        ("C", f"{match.cap * 1e12:.3f}", "pF"),
        ("fT", f"{match.ft * 1e-9:.2f}", "GHz"),
        ("y", f"{match.y:.3f}", ""),
        ("k", f"{match.k:.3f}", ""),
        ("L1", f"{match.l1 * 1e9:.3f}", "nH"),
        ("R1", f"{match.r1:.3f}", "ohm"),
        ("L2", f"{match.l2 * 1e9:.3f}", "nH"),
        ("n", f"{match.n:.3f}", ""),
        ("k^2/n", f"{match.loop_gain:.3f}", ""),
        ("D'", f"{match.d_needed:.3f}", ""),
        ("(1+gm2*Rsense)*Af", f"{match.feedback_factor:.3f}", ""),
        ("Gm", f"{match.gm_match:.4f}", "S"),
        ("shot-noise share", f"{match.shot_noise_share:.3f}", ""),
        ("|w|", f"{match.junction_weight:.3f}", ""),
        ("IIP3", f"{match.iip3_dbm:+.1f}", "dBm"),
        ("Zin", f"{residual.real:.2f}{residual.imag:+.2f}j", "ohm"),
        ("loop-gain limit", "met" if match.stable else "violated", ""),
    ]
    print(_table(("quantity", "value", "unit"), [list(row) for row in rows]))


def _sweep(options):
    rows = []
    for k in options.k:
        match = _match(options, k)
        rows.append([
            f"{k:.3f}",
            f"{match.l1 * 1e9:.3f}",
            f"{match.l2 * 1e9:.3f}",
            f"{match.n:.3f}",
            f"{match.loop_gain:.3f}",
            f"{match.device_term:.3f}",
            f"{match.loss_term:.3f}",
            f"{match.d_needed:.3f}",
            f"{match.loop_gain_at_match:.3f}",
            f"{match.q_for_unit_feedback:.1f}",
            f"{match.y_for_unit_feedback:.2f}",
            "met" if match.stable else "violated",
        ])
    print(_table(("k", "L1 [nH]", "L2 [nH]", "n", "k^2/n", "device", "loss", "D'", "|LG|", "Q at D'=1",
                  "y at D'=1", "limit"), rows))


def _example(options):
    ic, ft, f0 = 7e-3, 24e9, 2.4e9
    inductive = inductive_match(ic, ft, f0)
    print("Table 1, ID LNA (Ic 7 mA, fT 24 GHz, f0 2.4 GHz)")
    print(_table(("LNA", "LE [nH]", "LB [nH]"),
                 [["ID", f"{inductive.le * 1e9:.3f}", f"{inductive.lb * 1e9:.3f}"]]))
    print()

    rows = []
    for index, k in enumerate((0.9, 0.7, 0.5), start=1):
        match = lossless_match(ic, ft, f0, k)
        rows.append([
            f"TFD{index}",
            f"{k:.1f}",
            f"{match.e * 1e9:.3f}",
            f"{match.d:.3f}",
            f"{match.l1 * 1e9:.3f}",
            f"{match.l2 * 1e9:.3f}",
            f"{match.n:.3f}",
        ])
    print("Table 2, TFD LNA")
    print(_table(("LNA", "k", "E [e-9]", "D", "L1 [nH]", "L2 [nH]", "n"), rows))


def main(argv=None):
    parser = _parser()
    options = parser.parse_args(argv)
    commands = {"first-cut": _first_cut, "sweep": _sweep, "example": _example}
    try:
        commands[options.command](options)
    except ValueError as error:
        parser.exit(2, f"{parser.prog}: error: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
