"""gmin sets no figure: the block's floor at tt -20 C with gmin 1e-16 S and 1e-18 S.

With ngspice's default gmin of 1e-12 S, V(OUT) stayed at 0.146 V for every
span from 0.20 to 0.35 V and the floor read 4.25 Hz: near the cold floors the
devices carry about 1 pA, and gmin at OUT carried as much. One ngspice launch:
the block's devices from the design record in unity feedback, the bodies tied
as its well_knee tie below the knee span (VNW at vdd), the floor span found by
bisection on headroom (40 steps) at each gmin, and fc there.
"""

import json

import pytest

from peak_range import laws, physics, spice

TEMP_C = -20
VDD_V = 1.0
SPANS_V = (0.20, 0.25, 0.30, 0.35)
# the bisection stays at or below the knee, where the well_knee tie holds VNW at vdd
HIGHEST_SPAN_V = laws.KNEE_SPAN_V


def deck(models: str, record: dict) -> str:
    mn, mp, ci = record["mn"], record["mp"], record["ci"]
    four_ut = 4 * physics.ut(physics.kelvin(TEMP_C))
    spans = " ".join(f"{s:g}" for s in SPANS_V)
    return f"""* the block's floor at tt -20 C against gmin
.include "{models}"
.temp {TEMP_C}
.option gmin=1e-16
vvp vp 0 dc 0.3
vnw vnw 0 dc {VDD_V:g}
xmn out out 0 0 sky130_fd_pr__nfet_01v8_lvt W={mn['finger_w_um'] * mn['fingers']} L={mn['l_um']} nf={mn['fingers']}
xmp out out vp vnw sky130_fd_pr__pfet_01v8_lvt W={mp['finger_w_um'] * mp['fingers']} L={mp['l_um']} nf={mp['fingers']}
xci out 0 sky130_fd_pr__cap_mim_m3_1 W={ci['w_um']} L={ci['l_um']} MF=1
iac 0 out dc 0 ac 1
.control
set num_threads=1
foreach span {spans}
  alter vvp dc=$span
  op
  let vo = v(out)
  echo "vo_$span = $&vo"
end
foreach g 16 18
  option gmin=1e-$g
  setplot const
  let lo = 0.05
  let hi = {HIGHEST_SPAN_V:g}
  let mid = 0
  let step = 0
  while step < 40
    let mid = (lo + hi)/2
    alter vvp dc=$&mid
    op
    let head = v(out)
    if v(vp) - v(out) < head
      let head = v(vp) - v(out)
    end
    if head >= {four_ut:.6g}
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
    let const.step = const.step + 1
    destroy
  end
  alter vvp dc=$&hi
  echo "floor_span_$g = $&hi"
  ac dec 20 1m 10meg
  let mag = abs(v(out))
  let ref = mag[0]
  meas ac fc when mag = ref/sqrt(2) fall=1
  echo "fc_floor_$g = $&fc"
  destroy
end
.endc
.end
"""


@pytest.mark.ngspice
def test_the_knee_floor_holds_between_gmin_1e_16_and_1e_18(tmp_path):
    with open("design/gmc_integrator.json", encoding="utf-8") as stream:
        record = json.load(stream)
    assert record["body_tie"] == "well_knee"
    # the deck's fixed rails are the tie's at every span it visits
    for span_v in SPANS_V + (HIGHEST_SPAN_V,):
        assert laws.rails("well_knee", span_v, VDD_V) == laws.Rails(vn=0.0, vp=span_v, vnw=VDD_V, vsub=0.0)
    models = spice.write_models(str(tmp_path), "tt")
    run = spice.run(deck(models, record), str(tmp_path), "gmin")
    # a floor inside the bisection's bracket
    for g in (16, 18):
        assert run.value(f"floor_span_{g}") < HIGHEST_SPAN_V - 0.01
    fc_16, fc_18 = run.value("fc_floor_16"), run.value("fc_floor_18")
    assert fc_16 == pytest.approx(fc_18, rel=0.01)
    assert run.value("floor_span_16") == pytest.approx(run.value("floor_span_18"), abs=2e-3)
    # V(OUT) moves with the span: at least 10 mV a 50 mV step (gmin 1e-12 held it still).
    vo = [run.value(f"vo_{s:g}") for s in SPANS_V]
    assert all(b - a > 0.010 for a, b in zip(vo, vo[1:])), vo
