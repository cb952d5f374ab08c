"""Performance ratios and the two dynamic ranges.

Reference paper, Dynamic Range of Subthreshold Transconductance-C Integrators,
Section VI, Equations 10 to 14. Hand calculations are in the comments.
The paper's documented ranges (39.0-41.6 dB and 41.5-45.5 dB) are compared
elsewhere (peak_range.paper); here they are only printed.
"""

import ast
import math
import pathlib

import pytest

import peak_range
from peak_range import distortion, noise, ratios, roots
from peak_range.physics import kelvin, ut
from peak_range.ratios import RootNotBracketed, RootNotConverged

KAPPA = 0.7
C_F = 1e-12
UT_V = 0.0257


# Definitions.

def test_ratios_on_a_case_by_hand():
    # sigma 10 mV, noise 1e-8 V^2, distortion 1e-7 V^2:
    # SNR = 1e-4/1e-8 = 1e4, DNR = 1e-7/1e-8 = 10, SDR = 1e-4/1e-7 = 1000.
    sigma_v, noise_v2, distortion_v2 = 10e-3, 1e-8, 1e-7
    assert ratios.snr(sigma_v, noise_v2) == pytest.approx(1e4, rel=1e-12)
    assert ratios.dnr(distortion_v2, noise_v2) == pytest.approx(10.0, rel=1e-12)
    assert ratios.sdr(sigma_v, distortion_v2) == pytest.approx(1000.0, rel=1e-12)
    assert ratios.to_db(ratios.snr(sigma_v, noise_v2)) == pytest.approx(40.0, abs=1e-12)


@pytest.mark.parametrize("sigma_v,noise_v2,distortion_v2", [
    (10e-3, 1e-8, 1e-7), (1e-3, 3e-9, 2e-12), (50e-3, 1e-6, 4e-4)])
def test_snr_is_sdr_times_dnr(sigma_v, noise_v2, distortion_v2):
    # sigma^2/n = (sigma^2/d)(d/n)
    product = ratios.sdr(sigma_v, distortion_v2) * ratios.dnr(distortion_v2, noise_v2)
    assert ratios.snr(sigma_v, noise_v2) == pytest.approx(product, rel=1e-12)


def test_two_percent_is_sdr_2500():
    assert ratios.SDR_MIN_2PCT == pytest.approx(2500.0, rel=1e-12)
    assert ratios.to_db(ratios.SDR_MIN_2PCT) == pytest.approx(33.98, abs=0.005)


def test_dnr_of_no_distortion_is_zero():
    assert ratios.dnr(0.0, 1e-8) == 0.0


# The reference values, printed (run with -s); not pass marks.

def test_print_reference_values():
    print()
    print(f"C {C_F * 1e12:.1f} pF, kappa {KAPPA}, Ut {UT_V * 1e3:.1f} mV "
          f"(reference paper, Section VI: DFDR 39.0-41.6 dB, DLDR 41.5-45.5 dB)")
    for kind in distortion.DISTRIBUTIONS:
        free = ratios.dfdr(kind, KAPPA, C_F, UT_V)
        limited = ratios.dldr(kind, KAPPA, C_F, UT_V)
        peak = f"{limited.amplitude_v * 1e3:6.2f} mV" if limited.amplitude_v is not None else "   none  "
        print(f"  {kind:8s} DFDR {free.db:6.2f} dB   DLDR {limited.db:6.2f} dB   "
              f"2% rms {limited.sigma_v * 1e3:6.2f} mV   2% peak {peak}")
        assert math.isfinite(free.db) and math.isfinite(limited.db)


# The 2% sine amplitude by hand.

def test_two_percent_sine_amplitude_by_the_leading_term():
    # Leading term: (u - sinh u)^2 ~ u^6/36. With u = u_A sin(theta) and
    # E[sin^6] = 5/16, V^2_d = (Ut/kappa)^2 u_A^6 (5/16)/36; the signal is
    # sigma^2 = A^2/2 = (Ut/kappa)^2 u_A^2/2. So
    #   SDR = (u_A^2/2) / (5 u_A^6/576) = 57.6 / u_A^4,
    # and SDR = 2500 gives u_A = (57.6/2500)^(1/4) = 0.3896,
    # A = 0.3896 * 25.7 mV / 0.7 = 14.30 mV.
    u_a = (57.6 / ratios.SDR_MIN_2PCT) ** 0.25
    assert u_a == pytest.approx(0.3896, abs=5e-5)
    hand_amplitude_v = u_a * UT_V / KAPPA
    assert hand_amplitude_v == pytest.approx(14.30e-3, abs=0.005e-3)
    # The next term, u^8/360 with E[sin^8] = 35/128, lowers SDR by 1.3% and A
    # by 0.3%, well inside 2%.
    limited = ratios.dldr("sine", KAPPA, C_F, UT_V)
    assert limited.amplitude_v == pytest.approx(hand_amplitude_v, rel=0.02)
    assert limited.amplitude_v < hand_amplitude_v


def test_the_search_takes_the_hand_counted_steps_at_every_temperature():
    # The search bisects x = ln(sigma/origin), origin a tenth of the bracket's bottom: 1e-7 Ut/kappa.
    # The bracket in x is ln(1e7) = 16.118 wide at any Ut and kappa. The sine's 2% root is
    # kappa sigma/Ut = 0.27458 (A = 14.26 mV at Ut 25.7 mV, kappa 0.7), where x = ln(2.7458e6) = 14.826;
    # the bracket closes to 1e-10 of x once 16.118/2^n <= 1.4826e-9, at n = 34 (2^33.34).
    # The same count and the same kappa sigma/Ut at each of the specification's temperatures.
    for temp_c in (-20.0, 27.0, 85.0):
        ut_v = ut(kelvin(temp_c))
        limited = ratios.dldr("sine", KAPPA, C_F, ut_v)
        assert limited.steps == 34, temp_c
        assert KAPPA * limited.sigma_v / ut_v == pytest.approx(0.27458, rel=0, abs=1e-5), temp_c


@pytest.mark.parametrize("kind", distortion.DISTRIBUTIONS)
def test_dldr_sits_at_two_percent(kind):
    limited = ratios.dldr(kind, KAPPA, C_F, UT_V)
    assert distortion.amplitude_distortion(limited.sigma_v, kind, KAPPA, UT_V) == pytest.approx(0.02, rel=1e-8)
    noise_v2 = noise.total_output_noise_v2(KAPPA, C_F, ut_v=UT_V)
    assert limited.ratio == pytest.approx(ratios.snr(limited.sigma_v, noise_v2), rel=1e-12)
    assert limited.db == pytest.approx(ratios.to_db(limited.ratio), abs=1e-12)
    assert 0 < limited.steps <= 200


@pytest.mark.parametrize("kind", distortion.DISTRIBUTIONS)
def test_dfdr_sits_where_distortion_equals_noise(kind):
    free = ratios.dfdr(kind, KAPPA, C_F, UT_V)
    noise_v2 = noise.total_output_noise_v2(KAPPA, C_F, ut_v=UT_V)
    distortion_v2 = distortion.mean_square_distortion_v2(free.sigma_v, kind, KAPPA, UT_V)
    assert ratios.dnr(distortion_v2, noise_v2) == pytest.approx(1.0, rel=1e-8)


def test_amplitude_follows_the_input():
    sine = ratios.dldr("sine", KAPPA, C_F, UT_V)
    uniform = ratios.dldr("uniform", KAPPA, C_F, UT_V)
    normal = ratios.dldr("normal", KAPPA, C_F, UT_V)
    assert sine.amplitude_v == pytest.approx(math.sqrt(2.0) * sine.sigma_v, rel=1e-14, abs=0)
    assert uniform.amplitude_v == pytest.approx(math.sqrt(3.0) * uniform.sigma_v, rel=1e-14, abs=0)
    assert normal.amplitude_v is None
    assert (sine.kind, uniform.kind, normal.kind) == ("sine", "uniform", "normal")


# Slopes (Section VI: DLDR 10 dB/dec in C and -10 in kappa; DFDR 6.67 in C).

def _slope_db_per_decade(low, high, x_low, x_high):
    return (high.db - low.db) / math.log10(x_high / x_low)


@pytest.mark.parametrize("kind", distortion.DISTRIBUTIONS)
def test_dldr_rises_ten_db_per_decade_of_c(kind):
    low = ratios.dldr(kind, KAPPA, 1e-12, UT_V)
    high = ratios.dldr(kind, KAPPA, 10e-12, UT_V)
    assert _slope_db_per_decade(low, high, 1e-12, 10e-12) == pytest.approx(10.0, abs=0.1)


@pytest.mark.parametrize("kind", distortion.DISTRIBUTIONS)
@pytest.mark.parametrize("kappa_low,kappa_high", [(0.35, 0.7), (0.1, 1.0)])
def test_dldr_falls_ten_db_per_decade_of_kappa(kind, kappa_low, kappa_high):
    low = ratios.dldr(kind, kappa_low, C_F, UT_V)
    high = ratios.dldr(kind, kappa_high, C_F, UT_V)
    assert _slope_db_per_decade(low, high, kappa_low, kappa_high) == pytest.approx(-10.0, abs=0.1)
    assert low.db > high.db


@pytest.mark.parametrize("kind", distortion.DISTRIBUTIONS)
def test_dfdr_rises_six_point_six_seven_db_per_decade_of_c(kind):
    # DNR = 1 with V^2_d ~ sigma^6 and V^2_n ~ 1/C gives sigma ~ C^(-1/6), SNR ~ C^(2/3).
    low = ratios.dfdr(kind, KAPPA, 1e-12, UT_V)
    high = ratios.dfdr(kind, KAPPA, 10e-12, UT_V)
    assert _slope_db_per_decade(low, high, 1e-12, 10e-12) == pytest.approx(20.0 / 3.0, abs=0.2)


@pytest.mark.parametrize("kind", distortion.DISTRIBUTIONS)
def test_dfdr_falls_six_point_six_seven_db_per_decade_of_kappa(kind):
    # V^2_d ~ kappa^4 sigma^6 and V^2_n ~ 1/kappa give sigma^6 ~ kappa^-5, SNR ~ kappa^(-2/3).
    low = ratios.dfdr(kind, 0.1, C_F, UT_V)
    high = ratios.dfdr(kind, 1.0, C_F, UT_V)
    assert _slope_db_per_decade(low, high, 0.1, 1.0) == pytest.approx(-20.0 / 3.0, abs=0.2)


def test_sine_ranges_highest_normal_lowest():
    # Section VI, Fig. 3: sine highest, uniform middle, normal lowest.
    for measure in (ratios.dfdr, ratios.dldr):
        sine, uniform, normal = (measure(k, KAPPA, C_F, UT_V).db for k in ("sine", "uniform", "normal"))
        assert sine > uniform > normal


# find_root.

def test_find_root_finds_a_simple_root():
    root = ratios.find_root(lambda x: x * x - 2.0, 0.0, 2.0)
    assert root == pytest.approx(math.sqrt(2.0), rel=1e-9)
    falling = ratios.find_root(lambda x: 2.0 - x * x, 0.0, 2.0)
    assert falling == pytest.approx(math.sqrt(2.0), rel=1e-9)


def test_find_root_at_an_end_is_returned():
    assert ratios.find_root(lambda x: x - 1.0, 1.0, 3.0) == 1.0
    assert ratios.find_root(lambda x: x - 3.0, 1.0, 3.0) == 3.0


def test_find_root_refuses_a_bracket_without_a_sign_change():
    with pytest.raises(RootNotBracketed):
        ratios.find_root(lambda x: x * x + 1.0, -1.0, 1.0)
    assert issubclass(RootNotBracketed, ValueError)


def test_find_root_stops_after_max_steps():
    # Bisection of [0, 1] for 1/3: three steps leave a bracket of 1/8, far from 1e-10.
    with pytest.raises(RootNotConverged):
        ratios.find_root(lambda x: math.tanh(50.0 * (x - 1.0 / 3.0)), 0.0, 1.0, max_steps=3)
    assert issubclass(RootNotConverged, RuntimeError)


@pytest.mark.parametrize("lo,hi,max_steps,rel_tol", [
    (1.0, 1.0, 200, 1e-10), (2.0, 1.0, 200, 1e-10), (math.nan, 1.0, 200, 1e-10),
    (0.0, 1.0, 0, 1e-10), (0.0, 1.0, 2.5, 1e-10), (0.0, 1.0, 200, 0.0)])
def test_find_root_refuses_bad_arguments(lo, hi, max_steps, rel_tol):
    with pytest.raises(ValueError):
        ratios.find_root(lambda x: x - 0.5, lo, hi, max_steps=max_steps, rel_tol=rel_tol)


def test_find_root_refuses_nan_from_func():
    with pytest.raises(ValueError, match="NaN"):
        ratios.find_root(lambda x: math.nan, 0.0, 1.0)


def test_dldr_out_of_reach_is_not_bracketed():
    # SDR at kappa sigma/Ut = 1e-6 is about 1e25; 1e30 cannot be met in the bracket.
    with pytest.raises(RootNotBracketed):
        ratios.dldr("sine", KAPPA, C_F, UT_V, sdr_min=1e30)


def test_dldr_step_limit_is_kept():
    with pytest.raises(RootNotConverged):
        ratios.dldr("sine", KAPPA, C_F, UT_V, max_steps=3)


# Bad input.

@pytest.mark.parametrize("call,name", [
    (lambda: ratios.snr(0.0, 1e-8), "sigma_v"),
    (lambda: ratios.snr(-1e-3, 1e-8), "sigma_v"),
    (lambda: ratios.snr(1e-3, 0.0), "noise_v2"),
    (lambda: ratios.snr(1e-3, math.nan), "noise_v2"),
    (lambda: ratios.dnr(-1e-12, 1e-8), "distortion_v2"),
    (lambda: ratios.dnr(1e-7, 0.0), "noise_v2"),
    (lambda: ratios.sdr(1e-3, 0.0), "distortion_v2"),
    (lambda: ratios.sdr(math.inf, 1e-7), "sigma_v"),
    (lambda: ratios.to_db(0.0), "ratio"),
    (lambda: ratios.to_db(-1.0), "ratio"),
    (lambda: ratios.to_db(math.inf), "ratio"),
])
def test_bad_ratio_input_is_refused(call, name):
    with pytest.raises(ValueError, match=name):
        call()


@pytest.mark.parametrize("measure", [ratios.dfdr, ratios.dldr])
def test_bad_range_input_is_refused(measure):
    assert measure("sine", 1.0, C_F, UT_V).db > 0
    with pytest.raises(ValueError, match="unknown input distribution"):
        measure("triangle", KAPPA, C_F, UT_V)
    with pytest.raises(ValueError, match="kappa"):
        measure("sine", 1.0000001, C_F, UT_V)
    with pytest.raises(ValueError, match="kappa"):
        measure("sine", 0.0, C_F, UT_V)
    with pytest.raises(ValueError, match="c_f"):
        measure("sine", KAPPA, 0.0, UT_V)
    with pytest.raises(ValueError, match="c_f"):
        measure("sine", KAPPA, -1e-12, UT_V)
    with pytest.raises(ValueError, match="ut_v"):
        measure("sine", KAPPA, C_F, math.nan)
    with pytest.raises(ValueError, match="max_steps"):
        measure("sine", KAPPA, C_F, UT_V, max_steps=0)


@pytest.mark.parametrize("sdr_min", [0.0, -2500.0, math.inf])
def test_bad_sdr_min_is_refused(sdr_min):
    with pytest.raises(ValueError, match="sdr_min"):
        ratios.dldr("sine", KAPPA, C_F, UT_V, sdr_min=sdr_min)


# Imports.

def package_imports() -> dict:
    """Each module of the package and the package modules it imports, at module or call level."""
    root = pathlib.Path(peak_range.__file__).parent
    names = {}
    for path in root.rglob("*.py"):
        parts = path.relative_to(root.parent).with_suffix("").parts
        names[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    graph = {}
    for name, path in names.items():
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(encoding="utf-8"))):
            if isinstance(node, ast.Import):
                targets.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                assert node.level == 0, f"{name}: relative import"
                for alias in node.names:
                    submodule = f"{node.module}.{alias.name}"
                    targets.add(submodule if submodule in names else node.module)
        graph[name] = {target for target in targets if target in names and target != name}
    return graph


def import_circles(graph: dict) -> list:
    circles, done = [], set()

    def visit(name, path):
        for target in sorted(graph[name]):
            if target in path:
                circles.append(path[path.index(target):] + [target])
            elif target not in done:
                visit(target, path + [target])
        done.add(name)

    for name in sorted(graph):
        if name not in done:
            visit(name, [name])
    return circles


def test_no_module_of_the_package_imports_itself_round_a_circle():
    graph = package_imports()
    assert "peak_range.ratios" not in graph["peak_range.distortion"]
    assert "peak_range.distortion" in graph["peak_range.ratios"]
    assert import_circles(graph) == []


def test_a_circle_of_imports_is_found():
    # distortion to ratios and back, either way round; a chain is no circle
    assert import_circles({"a": {"b"}, "b": {"a"}}) == [["a", "b", "a"]]
    assert import_circles({"b": {"a"}, "a": {"b"}}) == [["a", "b", "a"]]
    assert import_circles({"a": {"b"}, "b": {"c"}, "c": set()}) == []
    assert import_circles({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == [["a", "b", "c", "a"]]


def test_the_root_finder_is_reached_from_ratios_too():
    assert ratios.find_root is roots.find_root
    assert ratios.RootNotBracketed is roots.RootNotBracketed
    assert ratios.RootNotConverged is roots.RootNotConverged
