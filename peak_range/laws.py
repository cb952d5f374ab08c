"""The transconductor's laws: output and sum currents, the device law with its
body, the rails of each body tie, and the self-bias point of an unequal pair.

SI units throughout: volts, amperes, siemens, metres. The reference is the
paper "Dynamic Range of Subthreshold Transconductance-C Integrators" (Section
II, Equations 2 and 3); the unequal-device forms follow the architecture,
section 1.

The transconductor is inverting: Iout = Ip - In, the current that the two
devices deliver into OUT (MP from VP, MN down to VN).
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

# Searches may take the span up to the devices' 1.8 V rating (the specification's header).
SPAN_MAX_V = 1.8
TIES = ("source", "fixed_well", "centred", "well_knee")
# well_knee: VNW at vdd up to KNEE_SPAN_V, then falling linearly to vdd - KNEE_DROP_V at a span of vdd.
# Every floor span lies below the knee, so the floors keep the fixed well's reverse bias; MP is
# forward-biased by at most KNEE_DROP_V, because the well's junction current and the parasitic pnp
# grow exponentially past it.
KNEE_SPAN_V = 0.55
KNEE_DROP_V = 0.3
# Bounded step count of the bias-point search; about 50 steps reach a femtovolt from a rail.
BIAS_SEARCH_STEPS = 200
# Absolute floor only; brentq's relative tolerance sets the precision.
BIAS_SEARCH_XTOL_V = 1e-300


def _finite(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _check_ut(ut_v) -> float:
    ut_v = _finite("ut_v", ut_v)
    if ut_v <= 0:
        raise ValueError(f"ut_v must be positive, got {ut_v!r} V")
    return ut_v


# ---- Section II: the matched pair ----------------------------------------

def iout_symmetric(vin_v, ib_a, kappa, ut_v):
    """Equation 2: Iout = Ip - In = -2 Ib sinh(kappa Vin/Ut), Vin about Vo."""
    return -2.0 * ib_a * np.sinh(kappa * np.asarray(vin_v, dtype=float) / ut_v)


def isum_symmetric(vin_v, ib_a, kappa, ut_v):
    """Equation 3: Isum = Ip + In = 2 Ib cosh(kappa Vin/Ut)."""
    return 2.0 * ib_a * np.cosh(kappa * np.asarray(vin_v, dtype=float) / ut_v)


# unequal devices

def iout_unequal(v_v, ib_a, kappa_n, kappa_p, ut_v):
    """Ib (exp(-kappa_p v/Ut) - exp(kappa_n v/Ut)), OUT held at Vo, IN = Vo + v.

    Exact for the full law while OUT is held, since the drain factors stay at
    their bias values and Ib already holds them.
    """
    x = np.asarray(v_v, dtype=float) / ut_v
    return ib_a * (np.exp(-kappa_p * x) - np.exp(kappa_n * x))


def isum_unequal(v_v, ib_a, kappa_n, kappa_p, ut_v):
    """Ib (exp(-kappa_p v/Ut) + exp(kappa_n v/Ut))."""
    x = np.asarray(v_v, dtype=float) / ut_v
    return ib_a * (np.exp(-kappa_p * x) + np.exp(kappa_n * x))


def second_order_coefficient(ib_a, kappa_n, kappa_p, ut_v):
    """The v^2 coefficient of iout_unequal, in A/V^2: -Ib (kn^2 - kp^2)/(2 Ut^2).

    Against the first-order one, -Ib (kn + kp)/Ut, its ratio is
    (kn - kp)/(2 Ut): the even-order term that the symmetric law lacks
    (design review, finding 4).
    """
    return -ib_a * (kappa_n ** 2 - kappa_p ** 2) / (2.0 * ut_v ** 2)


# ---- The device law with its body -----------------------------------------

@dataclass(frozen=True)
class Device:
    """One weak-inversion device: I0 per square, kappa, drawn W and L."""

    i0_a: float
    kappa: float
    w_m: float
    l_m: float

    def __post_init__(self):
        for name in ("i0_a", "kappa", "w_m", "l_m"):
            object.__setattr__(self, name, _finite(name, getattr(self, name)))
        if not 0.0 < self.kappa <= 1.0:
            raise ValueError(f"kappa must lie in (0, 1], got {self.kappa!r}")
        if self.i0_a <= 0:
            raise ValueError(f"i0_a must be positive, got {self.i0_a!r} A")
        if self.w_m <= 0 or self.l_m <= 0:
            raise ValueError(f"w_m and l_m must be positive, got {self.w_m!r} m and {self.l_m!r} m")

    @property
    def squares(self) -> float:
        return self.w_m / self.l_m


def _law(dev: Device, vgb, vsb, vds, ut_v):
    """I0 (W/L) exp((kappa Vgb - Vsb)/Ut) (1 - exp(-Vds/Ut)), with its parts.

    Returns (current, saturated current, exp(-Vds/Ut)).
    """
    i_sat = dev.i0_a * dev.squares * np.exp((dev.kappa * np.asarray(vgb, dtype=float)
                                             - np.asarray(vsb, dtype=float)) / ut_v)
    drain = np.exp(-np.asarray(vds, dtype=float) / ut_v)
    return i_sat * (1.0 - drain), i_sat, drain


def nfet_current_a(dev: Device, vg, vd, vs, vb, ut_v):
    """Drain-to-source current of an nfet, voltages to ground; negative for Vds < 0."""
    return _law(dev, vg - vb, vs - vb, vd - vs, ut_v)[0]


def pfet_current_a(dev: Device, vg, vd, vs, vb, ut_v):
    """Source-to-drain current of a pfet: the nfet law on body-minus-terminal voltages."""
    return _law(dev, vb - vg, vb - vs, vs - vd, ut_v)[0]


# rails of the body ties

@dataclass(frozen=True)
class Rails:
    """Rail voltages in volts: MN's source VN, MP's source VP, MP's well VNW, substrate VSUB."""

    vn: float
    vp: float
    vnw: float
    vsub: float

    def __post_init__(self):
        for name in ("vn", "vp", "vnw", "vsub"):
            object.__setattr__(self, name, _finite(name, getattr(self, name)))

    @property
    def span_v(self) -> float:
        return self.vp - self.vn


def rails(tie: str, span_v, vdd_v=1.0) -> Rails:
    """The rails of one body tie at a span VP - VN."""
    if tie not in TIES:
        raise ValueError(f"unknown body tie {tie!r}; the ties are {', '.join(TIES)}")
    span_v = _finite("span_v", span_v)
    vdd_v = _finite("vdd_v", vdd_v)
    if not 0.0 < span_v <= SPAN_MAX_V:
        raise ValueError(f"span_v must lie in (0, {SPAN_MAX_V}] V, got {span_v!r}")
    if vdd_v <= 0:
        raise ValueError(f"vdd_v must be positive, got {vdd_v!r}")
    if tie == "source":
        return Rails(vn=0.0, vp=span_v, vnw=span_v, vsub=0.0)
    if tie == "fixed_well":
        return Rails(vn=0.0, vp=span_v, vnw=vdd_v, vsub=0.0)
    if tie == "well_knee":
        return Rails(vn=0.0, vp=span_v, vnw=knee_well_v(span_v, vdd_v), vsub=0.0)
    return Rails(vn=(vdd_v - span_v) / 2.0, vp=(vdd_v + span_v) / 2.0, vnw=vdd_v, vsub=0.0)


def knee_well_v(span_v: float, vdd_v: float = 1.0) -> float:
    """VNW of the well_knee tie: vdd up to the knee span, then down to vdd - KNEE_DROP_V at vdd; above vdd
    it follows VP at KNEE_DROP_V below, so that MP is never forward-biased by more."""
    if vdd_v <= KNEE_SPAN_V:
        raise ValueError(f"the well knee needs vdd above its knee span {KNEE_SPAN_V} V, got {vdd_v!r}")
    if span_v <= KNEE_SPAN_V:
        return vdd_v
    if span_v <= vdd_v:
        return vdd_v - KNEE_DROP_V * (span_v - KNEE_SPAN_V) / (vdd_v - KNEE_SPAN_V)
    return span_v - KNEE_DROP_V


def forward_bias_allowed_v(tie: str) -> float:
    """The forward bias of MP's well that a tie applies by design (well_knee), else 0."""
    if tie not in TIES:
        raise ValueError(f"unknown body tie {tie!r}; the ties are {', '.join(TIES)}")
    return KNEE_DROP_V if tie == "well_knee" else 0.0


def forward_biased(r: Rails, allowed_v: float = 0.0) -> bool:
    """Whether a tie's rails forward-bias a body junction past allowed_v: VN below VSUB, or VP above VNW.

    fixed_well above a span of vdd puts VP over the well, and centred puts VN
    under the substrate; neither is a legal operating point of the block.
    well_knee forward-biases MP's well by design, up to KNEE_DROP_V.
    """
    slack_v = 1e-12
    return r.vn < r.vsub - slack_v or r.vp > r.vnw + allowed_v + slack_v


# ---- The pair and its self-bias point -------------------------------------

@dataclass(frozen=True)
class Pair:
    """MN (d OUT, g IN, s VN, b VSUB) and MP (d OUT, g IN, s VP, b VNW)."""

    mn: Device
    mp: Device


@dataclass(frozen=True)
class BiasPoint:
    """The unity-feedback point. gm_s is -dIout/dV(IN), positive (inverting)."""

    vo_v: float
    ib_a: float
    isum_a: float
    g_out_s: float
    gm_s: float
    kappa_n: float
    kappa_p: float


def _pair_currents(pair: Pair, r: Rails, v_in, vds_n, vsd_p, ut_v):
    """(In, dIn/dVin, dIn/dVout, Ip, dIp/dVin, dIp/dVout) from the full law.

    The drain voltages come as each device's own Vds, so that a bias point a
    femtovolt from a rail keeps its Vds to full precision.
    """
    i_n, sat_n, drain_n = _law(pair.mn, v_in - r.vsub, r.vn - r.vsub, vds_n, ut_v)
    i_p, sat_p, drain_p = _law(pair.mp, r.vnw - v_in, r.vnw - r.vp, vsd_p, ut_v)
    din_dg = pair.mn.kappa * i_n / ut_v
    din_dd = sat_n * drain_n / ut_v
    dip_dg = -pair.mp.kappa * i_p / ut_v
    dip_dd = -sat_p * drain_p / ut_v
    return i_n, din_dg, din_dd, i_p, dip_dg, dip_dd


def net_current_leaving_out_a(v_v, pair: Pair, rails: Rails, ut_v):
    """In - Ip with IN tied to OUT at v_v: the current the devices draw from OUT."""
    i_n, _, _, i_p, _, _ = _pair_currents(pair, rails, v_v, v_v - rails.vn, rails.vp - v_v, ut_v)
    return i_n - i_p


def self_bias_point(pair: Pair, rails: Rails, ut_v) -> BiasPoint:
    """Vo where In = Ip with IN = OUT, by bracketing on [VN, VP]."""
    ut_v = _check_ut(ut_v)
    r = rails
    span_v = r.vp - r.vn

    def net_a(v_in, vds_n, vsd_p):
        i_n, _, _, i_p, _, _ = _pair_currents(pair, r, v_in, vds_n, vsd_p, ut_v)
        return i_n - i_p

    # At VN the nfet has no Vds and the pfet pulls up: In - Ip < 0; at VP the
    # reverse. Both slopes have one sign inside, so the root is unique.
    f_lo = float(net_a(r.vn, 0.0, span_v))
    f_hi = float(net_a(r.vp, span_v, 0.0))
    if not (span_v > 0 and f_lo < 0.0 < f_hi):
        raise ValueError(
            f"no self-bias point: In - Ip does not bracket over [VN, VP] = "
            f"[{r.vn!r}, {r.vp!r}] V (ends {f_lo:.3e} A, {f_hi:.3e} A)")
    # Search the distance from the nearer rail, so that a device deep in its
    # linear region keeps its small Vds to full relative precision.
    half_v = span_v / 2
    near_vn = net_a(r.vn + half_v, half_v, span_v - half_v) > 0
    if near_vn:
        def f(d_v):
            return net_a(r.vn + d_v, d_v, span_v - d_v)
    else:
        def f(d_v):
            return net_a(r.vp - d_v, span_v - d_v, d_v)
    d_v, result = brentq(f, 0.0, half_v, xtol=BIAS_SEARCH_XTOL_V, maxiter=BIAS_SEARCH_STEPS,
                         full_output=True, disp=False)
    if not result.converged:
        raise RuntimeError(f"self-bias search did not converge in {BIAS_SEARCH_STEPS} steps: {result.flag}")
    vo_v, vds_n, vsd_p = ((r.vn + d_v, d_v, span_v - d_v) if near_vn
                          else (r.vp - d_v, span_v - d_v, d_v))
    if not (r.vn < vo_v < r.vp):
        raise RuntimeError(f"self-bias point {d_v!r} V from a rail is below the rails' float resolution")
    i_n, din_dg, din_dd, i_p, dip_dg, dip_dd = _pair_currents(pair, r, vo_v, vds_n, vsd_p, ut_v)
    ib_a = float(math.sqrt(i_n * i_p))
    # Gate and drain move together: g_out = gm + the drains' conductance.
    g_out_s = float((din_dg + din_dd) - (dip_dg + dip_dd))
    gm_s = float(din_dg - dip_dg)
    return BiasPoint(vo_v=float(vo_v), ib_a=ib_a, isum_a=2.0 * ib_a, g_out_s=g_out_s, gm_s=gm_s,
                     kappa_n=pair.mn.kappa, kappa_p=pair.mp.kappa)


def iout_about_bias(v_v, pair: Pair, rails: Rails, ut_v, bias: BiasPoint | None = None):
    """Ip - In with OUT held at Vo and IN = Vo + v, from the full law."""
    if bias is None:
        bias = self_bias_point(pair, rails, ut_v)
    v_in = bias.vo_v + np.asarray(v_v, dtype=float)
    i_n, _, _, i_p, _, _ = _pair_currents(pair, rails, v_in, bias.vo_v - rails.vn,
                                          rails.vp - bias.vo_v, ut_v)
    return i_p - i_n
