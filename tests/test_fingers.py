"""Finger scaling: a device of F fingers of width w against F times one finger of width w.

The sizing models F fingers of width w as F times the characterised single
finger, current and capacitances (sizing.DeviceTable.fingers). Three forms of
the fingered device are held against that within 2%:

- "nf": one instance of W = F*w total and nf = F, the kit's xschem symbols'
  nf form (ngbehavior=hsa, as the kit's spinit asks). The schematic does not
  use it: it draws F fingers as W = w, nf = 1, m = F (the "mult" form), which
  simulates as the layout extracts;
- "separate": F single-finger devices in parallel, which is what Magic's
  extraction of the generator's layout gives (`signoff extract`: one device a
  finger, an end diffusion's area to its one finger, a shared one's split in
  half between its two), so what signoff simulates;
- "mult": one single finger with m = F.

Drain current and cgg at a weak, a moderate and a strong bias point: the gate
0.2 V below, at, and 0.4 V above the single finger's own threshold
(saturated, Vds 0.5 V, Vsb 0). At the widest and the narrowest point of the
sizing's search, at tt 27 C and fs 85 C. One ngspice launch a corner, shared
by that corner's tests.

At fs the nf form misses where the device is narrow: the kit's delvto
(continuous/models_fet.spice) scales with 7/w and 56/(w l) of the instance's
total W, so nf = F sees a smaller threshold shift than one finger of w does.
tt has no shift (sw_vth0 is 0 there). test_nf_threshold_shift_is_the_kits_delvto_of_the_total_width
holds that cause to the kit's expression.
"""

from __future__ import annotations

import pytest

from peak_range import physics, spice

CORNERS = {"tt_27c": ("tt", 27), "fs_85c": ("fs", 85)}
KINDS = ("nfet", "pfet")
# (finger width um, fingers, L um) at each end of the sizing's search.
POINTS = {
    "widest": {"nfet": (4.0, 4, 20.0), "pfet": (4.0, 8, 20.0)},
    "narrowest": {"nfet": (0.42, 2, 0.35), "pfet": (0.42, 2, 0.35)},
}
# Gate voltage above the single finger's threshold at each bias point.
OVERDRIVE_V = {"weak": -0.2, "moderate": 0.0, "strong": 0.4}
PROBE_VGS_V = 0.3   # gate voltage of the first operating point, which finds the thresholds
VDS_V = 0.5
FORMS = ("nf", "separate", "mult")
QUANTITIES = ("id", "cgg")
TOLERANCE = 0.02    # the 2%
SD_LEN_UM = 0.29    # the generator's source and drain length (layout.primitives.SD_LEN_UM)

# Points that miss 2%: (corner, kind, point, bias, form, quantity) and the ratio to F single fingers
# that ngspice gives. All are the nf form at fs 85 C; "separate" and "mult" hold everywhere.
MISSES = {
    ("fs_85c", "nfet", "narrowest", "weak", "nf", "id"): 1.344,
    ("fs_85c", "nfet", "narrowest", "weak", "nf", "cgg"): 1.023,
    ("fs_85c", "nfet", "narrowest", "moderate", "nf", "id"): 1.260,
    ("fs_85c", "nfet", "narrowest", "strong", "nf", "id"): 1.056,
    ("fs_85c", "pfet", "widest", "weak", "nf", "id"): 0.964,
    ("fs_85c", "pfet", "widest", "moderate", "nf", "id"): 0.972,
    ("fs_85c", "pfet", "narrowest", "weak", "nf", "id"): 0.520,
    ("fs_85c", "pfet", "narrowest", "moderate", "nf", "id"): 0.646,
    ("fs_85c", "pfet", "narrowest", "moderate", "nf", "cgg"): 0.930,
    ("fs_85c", "pfet", "narrowest", "strong", "nf", "id"): 0.883,
    ("fs_85c", "pfet", "narrowest", "strong", "nf", "cgg"): 0.974,
}


class ScalingMiss(AssertionError):
    """A listed point outside 2%; its xfail takes only this."""


def model(kind: str) -> str:
    return f"sky130_fd_pr__{kind}_01v8_lvt"


def magic_diffusions(w_um: float, fingers: int) -> list[str]:
    """ad, pd, as, ps of each finger as Magic extracts the generator's layout.

    Diffusion regions 0..F alternate source and drain; finger k lies between
    regions k and k+1. An end region's area and perimeter go to its one
    finger; a shared one's are split in half between its two.
    """
    def region(index: int) -> tuple[float, float]:
        if index in (0, fingers):
            return w_um * SD_LEN_UM, 2 * (w_um + SD_LEN_UM)
        return w_um * SD_LEN_UM / 2, w_um + SD_LEN_UM
    cards = []
    for k in range(fingers):
        source, drain = (k, k + 1) if k % 2 == 0 else (k + 1, k)
        (as_um2, ps_um), (ad_um2, pd_um) = region(source), region(drain)
        cards.append(f"ad={ad_um2:.6g}p pd={pd_um:.6g}u as={as_um2:.6g}p ps={ps_um:.6g}u")
    return cards


def instance_sizes(kind: str, point: str, form: str) -> list[str]:
    w_um, fingers, l_um = POINTS[point][kind]
    if form == "nf":
        return [f"W={w_um * fingers:g} L={l_um:g} nf={fingers}"]
    if form == "single":
        return [f"W={w_um:g} L={l_um:g} nf=1"]
    if form == "mult":
        return [f"W={w_um:g} L={l_um:g} nf=1 m={fingers}"]
    return [f"W={w_um:g} L={l_um:g} nf=1 {card}" for card in magic_diffusions(w_um, fingers)]


def groups():
    """(group name, kind, point, bias, form, instance names) of every device group in the deck."""
    for kind in KINDS:
        for point in POINTS:
            for bias in OVERDRIVE_V:
                for form in ("single",) + FORMS:
                    name = f"{kind[0]}_{point}_{bias}_{form}"
                    count = len(instance_sizes(kind, point, form))
                    yield name, kind, point, bias, form, [f"x{name}_{i}" for i in range(count)]


def param(instance: str, kind: str, name: str) -> str:
    return f"@m.{instance}.m{model(kind)}[{name}]"


def deck(models: str, temp_c: float) -> str:
    """Every group on its own gate source; the gates move to their bias points after a first op."""
    lines = [f"* finger scaling at {temp_c} C", f'.include "{models}"', f".temp {temp_c}",
             f".option gmin={spice.GMIN_S}", f"vd_n d_n 0 {VDS_V}", f"vd_p d_p 0 {-VDS_V}"]
    control = [".control", "set num_threads=1", "option numdgt=10", "op"]
    for kind in KINDS:
        sign = 1 if kind == "nfet" else -1
        for point in POINTS:
            reference = f"x{kind[0]}_{point}_moderate_single_0"
            threshold = f"vt_{kind[0]}_{point}"
            # ngspice gives a pfet's vth as -Vth: a short fs pfet's is below 0 (it conducts at Vgs 0).
            control += [f"let {threshold} = {param(reference, kind, 'vth')}",
                        f'echo "{threshold} = $&{threshold}"']
            for bias, overdrive in OVERDRIVE_V.items():
                gate = f"g_{kind[0]}_{point}_{bias}"
                lines.append(f"v{gate} {gate} 0 {sign * PROBE_VGS_V}")
                control += [f"let vgs = {sign} * ({threshold} + {overdrive})", f"alter v{gate} dc=$&vgs"]
    control.append("op")
    for name, kind, point, bias, form, names in groups():
        lines.append(f"vm_{name} dd_{name} d_{kind[0]} 0")
        for instance, size in zip(names, instance_sizes(kind, point, form)):
            lines.append(f"{instance} dd_{name} g_{kind[0]}_{point}_{bias} 0 0 {model(kind)} {size}")
        control.append(f"print i(vm_{name}) " + " ".join(param(n, kind, "cgg") for n in names))
        if form in ("single", "nf"):
            control.append(f"print {param(names[0], kind, 'gm')} {param(names[0], kind, 'vth')}")
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One ngspice run a corner, made when a test first asks for it."""
    made = {}

    def get(corner: str) -> spice.Run:
        if corner not in made:
            process, temp_c = CORNERS[corner]
            folder = tmp_path_factory.mktemp(f"fingers_{corner}")
            models = spice.write_models(str(folder), process)
            made[corner] = spice.run(deck(models, temp_c), str(folder / "run"), "fingers")
        return made[corner]
    return get


def figure(run: spice.Run, kind: str, point: str, bias: str, form: str) -> dict[str, float]:
    """Drain current (A) and cgg (F) of one group."""
    name = f"{kind[0]}_{point}_{bias}_{form}"
    count = len(instance_sizes(kind, point, form))
    return {"id": abs(run.value(f"i(vm_{name})")),
            "cgg": sum(run.value(param(f"x{name}_{i}", kind, "cgg")) for i in range(count))}


def cases():
    for corner in CORNERS:
        for kind in KINDS:
            for point in POINTS:
                for bias in OVERDRIVE_V:
                    for form in FORMS:
                        for quantity in QUANTITIES:
                            key = (corner, kind, point, bias, form, quantity)
                            marks = ()
                            if key in MISSES:
                                marks = pytest.mark.xfail(strict=True, raises=ScalingMiss, reason=(
                                    f"known miss: {form} gives {MISSES[key]:.3f} times F single fingers"))
                            yield pytest.param(*key, marks=marks, id="-".join(key))


@pytest.mark.ngspice
@pytest.mark.parametrize("corner,kind,point,bias,form,quantity", list(cases()))
def test_fingered_device_is_f_single_fingers(runs, corner, kind, point, bias, form, quantity):
    run = runs(corner)
    fingers = POINTS[point][kind][1]
    single = figure(run, kind, point, bias, "single")[quantity]
    fingered = figure(run, kind, point, bias, form)[quantity]
    assert single > 0
    ratio = fingered / (fingers * single)
    key = (corner, kind, point, bias, form, quantity)
    if key not in MISSES:
        assert ratio == pytest.approx(1.0, abs=TOLERANCE)
        return
    # A listed miss: its figure to three places (a plain failure if it moved), then the miss itself.
    assert ratio == pytest.approx(MISSES[key], abs=0.001)
    if abs(ratio - 1) > TOLERANCE:
        raise ScalingMiss(f"{form} gives {ratio:.4f} times F single fingers")


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", list(CORNERS))
def test_bias_points_are_in_the_regions_they_are_named_for(runs, corner):
    # gm Ut/Id of the single finger: near 1/n (0.6 to 0.8) in weak inversion, well under that in strong.
    run = runs(corner)
    ut_v = physics.ut(physics.kelvin(CORNERS[corner][1]))
    for kind in KINDS:
        for point in POINTS:
            slope = {}
            for bias in OVERDRIVE_V:
                name = f"x{kind[0]}_{point}_{bias}_single_0"
                current = abs(run.value(f"i(vm_{kind[0]}_{point}_{bias}_single)"))
                slope[bias] = run.value(param(name, kind, "gm")) * ut_v / current
            assert slope["weak"] > 0.5, (kind, point, slope)
            assert slope["weak"] > slope["moderate"] > slope["strong"], (kind, point, slope)
            assert slope["strong"] < 0.25, (kind, point, slope)


# The kit's delvto of the lvt devices at fs (continuous/models_fet.spice): sw_vth0 of fs
# (continuous/parameters_fet_fs.spice) times factors in l and in the instance's w, both in um.
DELVTO_FS = {
    "nfet": (0.027, lambda w, l: (0.020 * 8 / l + 0.980) * (0.017 * 7 / w + 0.983)
             * (0.0007 * 56 / (w * l) + 0.9993)),
    "pfet": (0.155, lambda w, l: (0.005 * 8 / l + 0.995) * (0.008 * 7 / w + 0.992)
             * (0.0006 * 56 / (w * l) + 0.9994)),
}


@pytest.mark.ngspice
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("point", list(POINTS))
def test_nf_threshold_shift_is_the_kits_delvto_of_the_total_width(runs, kind, point):
    # At fs 85 C the nf device's threshold differs from one finger's by the kit's delvto at W = F*w
    # against w; at tt (sw_vth0 0) they agree.
    w_um, fingers, l_um = POINTS[point][kind]
    sw_vth0_v, factor = DELVTO_FS[kind]
    shift_v = sw_vth0_v * (factor(w_um, l_um) - factor(w_um * fingers, l_um))
    for corner, want_v in (("tt_27c", 0.0), ("fs_85c", shift_v)):
        run = runs(corner)
        single = run.value(param(f"x{kind[0]}_{point}_moderate_single_0", kind, "vth"))
        fingered = run.value(param(f"x{kind[0]}_{point}_moderate_nf_0", kind, "vth"))
        # ngspice gives vth for an nfet and -vth for a pfet; delvto adds to vth of both.
        sign = 1 if kind == "nfet" else -1
        assert sign * (single - fingered) == pytest.approx(want_v, abs=1e-4), corner
