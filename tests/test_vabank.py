"""The bank with the Verilog-A view: the channel pick, the sine fit, the limits and the worst picks, the reading
of a run, the deck, and a 2-channel bank on the transistor netlist."""

import math
import os

import numpy as np
import pytest

from peak_range import benches, study, tune, vabank, vamodel

CORNER = "tt_27c"
INDICES = list(range(0, 91, 6))


# the channels

def test_the_bank_is_every_sixth_channel():
    fcs = tune.read_fc_list(vabank.FC_LIST)
    picked = vabank.pick_channels(fcs)
    assert [k for k, _ in picked] == INDICES
    assert len(picked) == 16
    assert [fc for _, fc in picked] == [fcs[k] for k in INDICES]
    assert picked[0][1] == 200.0


def test_a_bank_short_of_channel_90_fails():
    with pytest.raises(vabank.BankError, match="channel 90"):
        vabank.pick_channels([100.0 * (k + 1) for k in range(90)])
    assert len(vabank.pick_channels([100.0 * (k + 1) for k in range(91)])) == 16


# the sine fit

@pytest.mark.parametrize("phase", [0.6, 1.2, -2.5])
def test_the_fit_reads_a_known_sine(phase):
    # uneven steps over the last 10 ms, an offset, and a phase that puts most of the sine in the cosine term
    rng = np.random.default_rng(7)
    t = np.sort(rng.uniform(10e-3, 20e-3, 4000))
    v = 0.31 + 1.7e-3 * np.sin(2 * math.pi * 1e3 * t + phase)
    assert vabank.fit_amplitude(t, v) == pytest.approx(1.7e-3, rel=1e-9)


def test_the_fit_refuses_too_few_points():
    with pytest.raises(vabank.BankError):
        vabank.fit_amplitude([0.0, 1e-3], [0.0, 1.0])


# the limits and the worst picks

def _figures(fc_ratios, amp_dbs):
    channels = [{"index": 6 * j, "fc_hz": 1e3, "span_v": 0.6} for j in range(len(fc_ratios))]
    transistor = {"fc_hz": {c["index"]: 1e3 for c in channels}, "amplitude_v": {c["index"]: 1e-3 for c in channels}}
    view = {"fc_hz": {c["index"]: 1e3 * r for c, r in zip(channels, fc_ratios)},
            "amplitude_v": {c["index"]: 1e-3 * 10 ** (db / 20) for c, db in zip(channels, amp_dbs)}}
    return vabank.compare(channels, transistor, view)


def test_the_marks_just_past_each_limit():
    lines = _figures([1.0501, 1.0499, 0.9499, 0.9501], [0.51, 0.49, -0.51, -0.49])
    assert [r["fc_met"] for r in lines] == [False, True, False, True]
    assert [r["amp_met"] for r in lines] == [False, True, False, True]
    assert lines[0]["fc_pct"] == pytest.approx(5.01)
    assert lines[2]["amp_db"] == pytest.approx(-0.51)
    text = vabank.table_lines(lines)
    assert text[-1] == "va-bank: 4 of 8 figures met, 4 MISSED"
    assert sum(line.count("MISSED") for line in text[2:-3]) == 4


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_is_the_largest_in_size_in_either_order(order):
    lines = _figures([1.01, 0.97][::order], [-0.3, 0.1][::order])
    text = vabank.table_lines(lines)
    worst_fc = next(r["index"] for r in lines if r["fc_pct"] < -2)
    worst_amp = next(r["index"] for r in lines if r["amp_db"] < -0.2)
    assert text[-3] == f"worst fc: -3.00% (channel {worst_fc})"
    assert text[-2] == f"worst amplitude: -0.300 dB (channel {worst_amp})"
    assert text[-1] == "va-bank: 4 of 4 figures met"


def test_the_cpu_ratio_is_transistors_over_view():
    times = {"load_s": 0.3, "ac_s": 0.01, "tran_s": 3.0, "total_s": 3.01}
    lines = vabank.timing_lines({"cpu_s": 4.0, "times": times}, {"cpu_s": 2.5, "times": dict(times, tran_s=1.2)})
    assert lines[0] == "ngspice CPU: transistors 4.00 s, view 2.50 s, ratio transistors / view 1.6"
    assert lines[-1] == "tran ratio transistors / view: 2.5"


# reading a run

def _write_tran(path, t, columns):
    rows = np.column_stack([t] + columns)
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(" time " + " ".join(f"v(out{k})" for k in range(len(columns))) + "\n")
        for row in rows:
            stream.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def test_the_tran_file_is_read_over_the_last_10_ms(tmp_path):
    t = np.linspace(10.000028e-3, 20e-3, 10001)
    _write_tran(tmp_path / "tran.txt", t, [0.2 + 4e-4 * np.sin(2 * math.pi * 1e3 * t),
                                           0.5 + 5e-5 * np.cos(2 * math.pi * 1e3 * t)])
    found = vabank.amplitudes(str(tmp_path), [0, 6])
    assert found[0] == pytest.approx(4e-4, rel=1e-6)
    assert found[6] == pytest.approx(5e-5, rel=1e-6)


def test_a_missing_or_garbled_tran_file_fails(tmp_path):
    with pytest.raises(vabank.BankError, match="wrote no"):
        vabank.amplitudes(str(tmp_path), [0])
    t = np.linspace(10e-3, 20e-3, 101)
    path = tmp_path / "tran.txt"
    _write_tran(path, t, [np.full_like(t, 0.2)])
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace(lines[50].split()[1], "garbled")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(vabank.BankError, match="not a table of numbers"):
        vabank.amplitudes(str(tmp_path), [0])
    _write_tran(path, t, [np.full_like(t, 0.2)])
    with pytest.raises(vabank.BankError, match="expected time and 2 outputs"):
        vabank.amplitudes(str(tmp_path), [0, 6])
    _write_tran(path, t[:60], [np.full_like(t[:60], 0.2)])
    with pytest.raises(vabank.BankError, match="not over"):
        vabank.amplitudes(str(tmp_path), [0])
    _write_tran(path, t, [np.where(t > 15e-3, np.nan, 0.2)])
    with pytest.raises(vabank.BankError, match="not finite"):
        vabank.amplitudes(str(tmp_path), [0])


def test_a_missing_or_garbled_ac_file_fails(tmp_path):
    with pytest.raises(vabank.BankError, match="wrote no"):
        vabank.responses(str(tmp_path), [0])
    (tmp_path / "ac_ch0.txt").write_text(" frequency mag\n 1e-3 1e8\n 1e-2 x\n")
    with pytest.raises(vabank.BankError, match="not a table of numbers"):
        vabank.responses(str(tmp_path), [0])


def test_ngspices_own_times_are_read_and_a_missing_one_fails():
    log = ("Netlist loading time = 0.3\nTotal analysis time (seconds) = 3.07\nTransient analysis time = 3.06\n"
           "AC analysis time = 0.008\n")
    assert vabank.analysis_times(log) == {"load_s": 0.3, "ac_s": 0.008, "tran_s": 3.06, "total_s": 3.07}
    with pytest.raises(vabank.BankError, match="Transient analysis time"):
        vabank.analysis_times(log.replace("Transient analysis time = 3.06\n", ""))


# the deck

def test_the_deck_holds_16_channels_the_tran_and_gmin(tmp_path):
    channels = [{"index": k, "fc_hz": 200.0 * 1.0476 ** k, "span_v": 0.5 + 0.003 * k} for k in INDICES]
    head = vamodel.header(str(tmp_path), CORNER)
    deck = vabank.bank_deck(head, "cells.spice", channels, "well_knee", CORNER)
    lines = deck.splitlines()
    instances = [line for line in lines if line.startswith("x")]
    assert len(instances) == 16
    assert instances[1] == "x6 out6 out6 vp6 vn6 vnw6 0 gmc_integrator"
    assert sum(line.startswith("i") and line.endswith("dc 0 ac 1 sin(0 5e-12 1000)") for line in lines) == 16
    r = study.rails_at("well_knee", channels[-1]["span_v"])
    assert f"vvp90 vp90 0 dc {r.vp:.9g}" in lines and f"vvnw90 vnw90 0 dc {r.vnw:.9g}" in lines
    assert "set num_threads=1" in lines
    assert "tran 1e-06 0.02 0.01 1e-06" in lines
    assert f"ac dec {benches.POINTS_PER_DECADE} 0.001 1e+07" in lines
    assert lines.index("tran 1e-06 0.02 0.01 1e-06") < lines.index("wrdata tran.txt " + " ".join(
        f"v(out{k})" for k in INDICES))
    assert f'.include "{head}"' in lines
    with open(head, encoding="utf-8") as stream:
        assert ".option gmin=1e-16" in stream.read().splitlines()


# a 2-channel bank on the transistor netlist

@pytest.mark.ngspice
def test_a_two_channel_bank_reads_its_fc_and_amplitude(tmp_path):
    # the tool's spans of channels 0 and 90 at tt_27c; the amplitude against the ac's own |v| at 1 kHz
    channels = [{"index": 0, "fc_hz": 200.0, "span_v": 0.5061}, {"index": 90, "fc_hz": 13158.7, "span_v": 0.7572}]
    folder = str(tmp_path)
    head = vamodel.header(folder, CORNER)
    cells = vamodel.transistor_netlist(folder, vamodel.read_design())
    found = vabank.run_bank(os.path.join(folder, "transistor"), head, cells, channels, "well_knee", CORNER)
    assert 190 < found["fc_hz"][0] < 230 and 12e3 < found["fc_hz"][90] < 15e3
    for k in (0, 90):
        data = benches.read_wrdata(os.path.join(folder, "transistor", f"ac_ch{k}.txt"))
        at_1khz = math.exp(np.interp(math.log(1e3), np.log(data[:, 0]), np.log(data[:, 1])))
        error_db = 20 * math.log10(found["amplitude_v"][k] / (at_1khz * vabank.SINE_AMPLITUDE_A))
        assert error_db == pytest.approx(0, abs=0.01)
    assert found["cpu_s"] > 0 and found["times"]["tran_s"] > 0
