"""Second simulation of the characterisation: the self-biased pair at tt 27 C.

    python3 -m peak_range.pair_check [--table data/kappa_i0.csv] [--work build/pair_check]

Issue: kappa and I0 per corner from ngspice. The pair of the design record
(design/gmc_integrator.json), in unity feedback with its body tie, is held
against ngspice's operating point at three spans: Isum and gm predicted by
the laws from the fitted kappa and I0 (peak_range.laws.self_bias_point) must
agree within 10%. The fits are read at the device's body bias, forward
under the well knee, linear in Vsb between the table's points (kappa, and
ln I0); a bias outside the table's points is refused.
"""

from __future__ import annotations

import argparse
import json
import math
import os
import sys

import numpy as np

from peak_range import characterise, laws, physics, spice, tables
from peak_range.study import junctions as study_junctions

SPANS_V = (0.25, 0.5, 1.0)
LIMIT_PCT = 10.0
CORNER, PROCESS, TEMP_C = "tt_27c", "tt", 27


def fitted(rows: list[dict], corner: str, device: str, w_um: float, l_um: float, vsb_v: float):
    """kappa and I0 at a body bias Vsb (negative: forward), linear in Vsb between the table's saturated fits."""
    points = sorted((r["vsb_v"], r["kappa"], math.log(r["i0_a"])) for r in rows
                    if r["corner"] == corner and r["device"] == device and r["w_um"] == w_um
                    and r["l_um"] == l_um and r["vds_v"] == characterise.VDS_SAT_V)
    if not points:
        raise tables.TableError(f"no fit for {corner} {device} W {w_um} L {l_um}")
    vsb, kappa, log_i0 = (np.array(column) for column in zip(*points))
    if not vsb[0] <= vsb_v <= vsb[-1]:
        raise tables.TableError(f"Vsb {vsb_v} V is outside the table's {vsb[0]}..{vsb[-1]} V")
    return float(np.interp(vsb_v, vsb, kappa)), float(math.exp(np.interp(vsb_v, vsb, log_i0)))


def predict(rows, design: dict, span_v: float) -> laws.BiasPoint:
    r = laws.rails(design["body_tie"], span_v)
    ut = physics.ut(physics.kelvin(TEMP_C))
    mn, mp = design["mn"], design["mp"]
    kn, i0n = fitted(rows, CORNER, "nfet", mn["finger_w_um"], mn["l_um"], r.vn - r.vsub)
    kp, i0p = fitted(rows, CORNER, "pfet", mp["finger_w_um"], mp["l_um"], r.vnw - r.vp)
    pair = laws.Pair(laws.Device(i0n, kn, mn["finger_w_um"] * mn["fingers"] * 1e-6, mn["l_um"] * 1e-6),
                     laws.Device(i0p, kp, mp["finger_w_um"] * mp["fingers"] * 1e-6, mp["l_um"] * 1e-6))
    return laws.self_bias_point(pair, r, ut)


def simulate(design: dict, span_v: float, folder: str) -> dict[str, float]:
    r = laws.rails(design["body_tie"], span_v)
    mn, mp = design["mn"], design["mp"]
    models = spice.write_models(folder, PROCESS, characterise.PASSIVE[CORNER])
    deck = f"""* self-biased pair in unity feedback, {CORNER}, span {span_v} V, tie {design['body_tie']}
.include "{models}"
.temp {TEMP_C}
.option gmin={spice.GMIN_S:g}
vn vn 0 {r.vn}
vp vp 0 {r.vp}
vnw vnw 0 {r.vnw}
vsub vsub 0 {r.vsub}
vmn out outn 0
{study_junctions(f"xmn outn out vn vsub sky130_fd_pr__nfet_01v8_lvt W={mn['finger_w_um']} L={mn['l_um']} nf=1 m={mn['fingers']}", mn['finger_w_um'])}
{study_junctions(f"xmp out out vp vnw sky130_fd_pr__pfet_01v8_lvt W={mp['finger_w_um']} L={mp['l_um']} nf=1 m={mp['fingers']}", mp['finger_w_um'])}
.control
set num_threads=1
op
print v(out) i(vmn) @m.xmn.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]
.endc
.end
"""
    run = spice.run(deck, folder, "pair")
    i_n = abs(run.value("i(vmn)"))
    return {"vo_v": run.value("v(out)"), "isum_a": 2 * i_n,
            "gm_s": run.value("@m.xmn.msky130_fd_pr__nfet_01v8_lvt[gm]")
            + run.value("@m.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]")}


def compare(table: str, design_path: str, work: str) -> list[dict]:
    rows = tables.load_kappa_i0(table)
    with open(design_path, encoding="utf-8") as stream:
        design = json.load(stream)
    results = []
    for span in SPANS_V:
        folder = os.path.abspath(os.path.join(work, f"span_{span:g}"))
        bias = predict(rows, design, span)
        sim = simulate(design, span, folder)
        isum_err = (bias.isum_a / sim["isum_a"] - 1) * 100
        gm_err = (bias.gm_s / sim["gm_s"] - 1) * 100
        results.append({"span_v": span, "vo_pred_v": bias.vo_v, "vo_sim_v": sim["vo_v"],
                        "isum_pred_a": bias.isum_a, "isum_sim_a": sim["isum_a"], "isum_error_pct": isum_err,
                        "gm_pred_s": bias.gm_s, "gm_sim_s": sim["gm_s"], "gm_error_pct": gm_err,
                        "met": abs(isum_err) <= LIMIT_PCT and abs(gm_err) <= LIMIT_PCT})
    return results


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m peak_range.pair_check", description=__doc__.split("\n")[0])
    parser.add_argument("--table", default="data/kappa_i0.csv")
    parser.add_argument("--design", default="design/gmc_integrator.json")
    parser.add_argument("--work", default="build/pair_check")
    args = parser.parse_args(argv)
    try:
        results = compare(args.table, args.design, args.work)
    except (tables.TableError, spice.SpiceError, ValueError, OSError) as error:
        print(f"pair_check: error: {error}", file=sys.stderr)
        return 2
    print("span_v  Vo_pred  Vo_sim   Isum_pred   Isum_sim    err%    gm_pred     gm_sim      err%   met")
    for r in results:
        print(f"{r['span_v']:5.2f}  {r['vo_pred_v']:7.4f}  {r['vo_sim_v']:7.4f}  {r['isum_pred_a']:.4e}  "
              f"{r['isum_sim_a']:.4e}  {r['isum_error_pct']:+6.1f}  {r['gm_pred_s']:.4e}  {r['gm_sim_s']:.4e}  "
              f"{r['gm_error_pct']:+6.1f}  {'met' if r['met'] else 'MISSED'}")
    missed = [r for r in results if not r["met"]]
    print(f"pair_check: {len(results) - len(missed)} of {len(results)} spans within {LIMIT_PCT}%")
    return 0 if not missed else 1


if __name__ == "__main__":
    sys.exit(main())
