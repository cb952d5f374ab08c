"""The Monte Carlo summary of make mc: read every sample, a hand-computed sigma, and the check with signoff's."""

import re

import pytest

from peak_range import mc


def spec_folder(tmp_path, values, ratio=None, garble=None, numbers=None):
    for k, value in zip(numbers or range(1, len(values) + 1), values):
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
    assert mc.main(["--samples", "3", "--spec", folder, "--png", str(tmp_path / "h.png")]) == 0
    assert "sigma_over_mean = 0.1" in capsys.readouterr().out
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\nfc_mismatch,\"tt_27c, sigma/mean of 3 samples\",0.1002,sigma/mean,layout\n")
    assert mc.main(["--samples", "3", "--spec", folder, "--png", str(tmp_path / "h.png")]) == 1


@pytest.mark.parametrize("numbers,says", [((0, 1, 3), "samples 0 to 3 of tt_27c lack 2"),
                                          ((1, 2, 4), "samples 1 to 4 of tt_27c lack 3"),
                                          ((1, 2, 5, 6), "lack 3, 4")])
def test_a_gap_in_the_sample_numbers_fails(tmp_path, numbers, says):
    folder = spec_folder(tmp_path, [1000.0 + k for k in numbers], numbers=numbers)
    with pytest.raises(mc.McError, match=says):
        mc.samples(folder)
    with pytest.raises(mc.McError, match=says):
        mc.samples(folder, count=len(numbers))


def test_a_sample_folder_without_a_whole_number_fails(tmp_path):
    folder = spec_folder(tmp_path, [1000.0, 1001.0])
    (tmp_path / "ac" / "tt_27c_sample_2").rename(tmp_path / "ac" / "tt_27c_sample_2b")
    with pytest.raises(mc.McError, match="tt_27c_sample_2b has no whole sample number"):
        mc.samples(folder)


@pytest.mark.parametrize("found,asked", [(30, 300), (3, 2), (299, 300), (301, 300)])
def test_a_count_other_than_the_one_asked_fails(tmp_path, found, asked):
    folder = spec_folder(tmp_path, [1000.0 + k for k in range(found)])
    with pytest.raises(mc.McError, match=f"{found} mismatch samples of tt_27c found, {asked} asked"):
        mc.samples(folder, count=asked)
    assert len(mc.samples(folder, count=found)) == found


@pytest.mark.parametrize("value", ["0", "-1", "0.0", "-0.001", "nan", "inf", "1.0e3x"])
def test_a_sample_fc_at_or_below_0_hz_or_not_finite_fails(tmp_path, value):
    folder = spec_folder(tmp_path, [1000.0, value, 1001.0])
    with pytest.raises(mc.McError, match=f"tt_27c_sample_2.*{mc.FIGURE} = "):
        mc.samples(folder, count=3)


def test_signoffs_row_must_name_the_count_asked(tmp_path):
    folder = spec_folder(tmp_path, [1100.0, 900.0, 1000.0], ratio=0.1)
    assert mc.signoff_ratio(folder, 3) == 0.1
    with pytest.raises(mc.McError, match="does not say 300 samples"):
        mc.signoff_ratio(folder, 300)


def make_rule(target: str) -> list[str]:
    """The recipe lines of one Makefile rule, continuation lines joined."""
    text = open("Makefile", encoding="utf-8").read().replace("\\\n", " ")
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f"{target}:")))
    recipe = []
    for line in lines[start + 1:]:
        if not line.startswith("\t"):
            break
        recipe.append(line.strip())
    return recipe


def test_make_mc_passes_the_count_it_asks_signoff_for_to_the_summary(tmp_path, capsys):
    recipe = make_rule("mc")
    sim = [line for line in recipe if line.startswith("signoff sim ")]
    summary = [line for line in recipe if "-m peak_range.mc " in line]
    assert len(sim) == 1 and len(summary) == 1
    asked = [re.findall(r"--samples (\S+)", line) for line in (sim[0], summary[0])]
    assert asked == [["300"], ["300"]]
    # a run that left 299 of the 300 samples
    folder = spec_folder(tmp_path, [1000.0 + k % 7 for k in range(299)], ratio=0.1)
    assert mc.main(["--samples", asked[1][0], "--spec", folder, "--png", str(tmp_path / "h.png")]) == 2
    assert "299 mismatch samples of tt_27c found, 300 asked" in capsys.readouterr().err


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
