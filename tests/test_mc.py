"""The Monte Carlo summary of make mc: read every sample, a hand-computed sigma, and the check with signoff's."""

import pytest

from peak_range import mc


def spec_folder(tmp_path, values, ratio=None, garble=None):
    for k, value in enumerate(values, start=1):
        folder = tmp_path / "ac" / f"tt_27c_sample_{k}"
        folder.mkdir(parents=True)
        text = f"fc_top_hz = 1e5\nfc_fixed_span_hz = {value}\ncpu_s = 1\n"
        if garble == k:
            text = "fc_top_hz = 1e5\n"
        (folder / "command.log").write_text(text)
    if ratio is not None:
        (tmp_path / "values.csv").write_text(
            f'row,where,value,unit,netlist\nfc_mismatch,"tt_27c, sigma/mean of {len(values)} samples",{ratio},'
            'sigma/mean,layout\n')
    return str(tmp_path)


def test_the_summary_by_hand(tmp_path):
    # 900, 1000, 1100: mean 1000, sample sigma sqrt((100^2 + 0 + 100^2)/2) = 100.
    folder = spec_folder(tmp_path, [1100.0, 900.0, 1000.0], ratio=0.1)
    figures = mc.summary(mc.samples(folder))
    assert figures["count"] == 3
    assert figures["mean_hz"] == pytest.approx(1000.0, rel=1e-12, abs=0)
    assert figures["sigma_hz"] == pytest.approx(100.0, rel=1e-12, abs=0)
    assert (figures["least_hz"], figures["greatest_hz"]) == (900.0, 1100.0)
    assert mc.signoff_ratio(folder) == 0.1


def test_samples_are_read_in_their_number_order(tmp_path):
    folder = spec_folder(tmp_path, [float(k) for k in range(1, 12)])
    assert mc.samples(folder) == [float(k) for k in range(1, 12)]


def test_main_holds_its_figure_against_signoffs(tmp_path, capsys):
    folder = spec_folder(tmp_path, [1100.0, 900.0, 1000.0], ratio=0.1)
    assert mc.main(["--spec", folder, "--png", str(tmp_path / "h.png")]) == 0
    assert "sigma_over_mean = 0.1" in capsys.readouterr().out
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nfc_mismatch,x,0.1002,sigma/mean,layout\n")
    assert mc.main(["--spec", folder, "--png", str(tmp_path / "h.png")]) == 1


@pytest.mark.parametrize("case,message", [("none", "no ac runs"), ("garbled", "0 lines"), ("one", "two samples"),
                                          ("no_values", "values.csv")])
def test_missing_or_garbled_input_fails(tmp_path, case, message):
    if case == "none":
        folder = str(tmp_path)
    elif case == "garbled":
        folder = spec_folder(tmp_path, [1.0, 2.0], garble=2)
    elif case == "one":
        folder = spec_folder(tmp_path, [1.0])
    else:
        folder = spec_folder(tmp_path, [1.0, 2.0])
    with pytest.raises(mc.McError, match=message):
        values = mc.samples(folder)
        mc.summary(values)
        mc.signoff_ratio(folder)
