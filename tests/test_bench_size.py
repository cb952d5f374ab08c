import os
import sys

import pytest

from peak_range import bench_size


def test_the_tree_memory_counts_this_process():
    own = bench_size.tree_rss_bytes(os.getpid())
    assert own > 10 * 2 ** 20
    assert bench_size.tree_rss_bytes(2 ** 22 + 12345) == 0


def test_a_command_is_measured_in_its_folder(tmp_path):
    # a child that holds about 200 MB and burns some CPU: the tree's peak sees the memory
    code = ("import time; b = bytearray(200 * 2 ** 20); "
            "[b.__setitem__(k, 1) for k in range(0, len(b), 4096)]; time.sleep(0.5); "
            "s = sum(range(3_000_000)); print('done', s)")
    result = bench_size.measure([sys.executable, "-c", code], str(tmp_path / "child"))
    assert result["status"] == 0 and result["stdout"].startswith("done")
    assert result["tree_peak_mb"] > 150
    assert result["process_peak_mb"] > 150
    assert result["cpu_s"] > 0 and result["wall_s"] >= 0.5
    assert (tmp_path / "child" / "stderr.txt").exists()


def test_a_missing_command_fails(tmp_path):
    with pytest.raises(bench_size.BenchError):
        bench_size.measure(["nokit-no-such-command"], str(tmp_path / "x"))


def test_the_tuning_lines_need_the_ratio():
    text = ("tt_27c: channels 1 picked\ntool CPU: 0.60 s for the bank\nngspice CPU: 1.83 s\n"
            "CPU ratio ngspice / tool: 3.03 as run; 1030 a channel-corner\nMISSED fs_85c channel 73: spans differ\n"
            "5 misses over 15 channel-corners at 3 corners\n")
    lines = bench_size.tune_lines(text)
    assert lines[0].startswith("tool CPU") and lines[2].startswith("CPU ratio") and len(lines) == 5
    with pytest.raises(bench_size.BenchError, match="no CPU ratio"):
        bench_size.tune_lines(text.replace("CPU ratio", "ratio"))


def test_an_unknown_command_name_fails(capsys):
    assert bench_size.main(["--only", "size_fc_1000,nokit"]) == 2
    assert "unknown command nokit" in capsys.readouterr().err


def test_the_table_has_a_line_a_command():
    r = {"status": 0, "wall_s": 41.25, "cpu_s": 300.0, "tree_peak_mb": 1500.4, "process_peak_mb": 210.0}
    lines = bench_size.table_lines({"size_fc_1000": r, "size_whole": dict(r, status=1)})
    assert len(lines) == 3 and "41.2" in lines[1] and "1500" in lines[1] and lines[2].split()[1] == "1"
