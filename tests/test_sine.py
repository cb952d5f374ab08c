"""The sine bench: the coherent-FFT distortion, the ladder's crossings, the waveform reader, the deck.

The synthetic currents are built from the physics, not from the formula: a
transconductance G answers A sin(wt) with |G| A sin(wt + arg G), and G is the
response to a cosine while the input is a sine. Hand values are in the comments.
"""

import math
import types

import numpy as np
import pytest

from peak_range import benches, sine, spice, study

N = sine.PERIODS * sine.POINTS_PER_PERIOD          # 8192 samples, eight periods
WT = 2 * math.pi * sine.PERIODS * np.arange(N) / N  # w t on the window's grid
VO_V = 0.3
A_V = 10e-3
G_S = 6.7e-9 * complex(math.cos(math.radians(179.56)), math.sin(math.radians(179.56)))  # near the block's
DC0_A = 3e-15


def linear_a(g_s=G_S, amplitude_v=A_V):
    return DC0_A + abs(g_s) * amplitude_v * np.sin(WT + np.angle(g_s))


def vin_v(amplitude_v=A_V):
    return VO_V + amplitude_v * np.sin(WT)


# ---- The distortion of one waveform ------------------------------------------------------------

def test_a_known_third_harmonic_reads_2_pct():
    # The third harmonic's amplitude is 2% of |G| A: its rms over |G| A/sqrt 2 is 0.02.
    i_a = linear_a() + 0.02 * abs(G_S) * A_V * np.sin(3 * WT + 0.7)
    assert sine.distortion_of(i_a, vin_v(), VO_V, G_S, A_V, DC0_A) == pytest.approx(0.02, rel=5e-3, abs=0)


def test_a_known_dc_shift_reads_its_share():
    # A DC shift of 1% of |G| A over |G| A/sqrt 2: 0.01 sqrt 2 = 1.4142%. dc0 is taken off first.
    i_a = linear_a() + 0.01 * abs(G_S) * A_V
    assert sine.distortion_of(i_a, vin_v(), VO_V, G_S, A_V, DC0_A) == pytest.approx(0.01 * math.sqrt(2), rel=5e-3,
                                                                                    abs=0)
    # Without dc0 taken off, the 3 fA reference would add to the 0.67 pA shift: a mutant of H_0 shows.
    assert sine.distortion_of(i_a, vin_v(), VO_V, G_S, A_V, 0.0) > 0.01 * math.sqrt(2) * 1.003


def test_a_90_degree_fundamental_is_the_linear_part_not_distortion():
    # G at 90 degrees answers A sin(wt) with |G| A cos(wt): that is G X_in, and reads 0.
    g_s = 6.7e-9j
    i_a = linear_a(g_s)
    assert sine.distortion_of(i_a, vin_v(), VO_V, g_s, A_V, DC0_A) == pytest.approx(0.0, abs=1e-9)
    # Compared with G A (the cosine's response) instead, |j - 1| = sqrt 2: it would read about 141%.
    x1 = np.fft.fft(i_a)[sine.PERIODS] * 2 / N
    assert abs(x1 - g_s * A_V) / math.sqrt(2) / (abs(g_s) * A_V / math.sqrt(2)) == pytest.approx(math.sqrt(2),
                                                                                                  rel=5e-3, abs=0)


def test_every_harmonic_below_nyquist_counts_and_a_compressed_fundamental_too():
    # Third and fifth at 1% each, and the 511th (just under Nyquist, bin 4088) at 1%: sqrt 3 %.
    i_a = linear_a() + 0.01 * abs(G_S) * A_V * (np.sin(3 * WT) + np.cos(5 * WT) + np.sin(511 * WT))
    assert sine.distortion_of(i_a, vin_v(), VO_V, G_S, A_V, DC0_A) == pytest.approx(0.01 * math.sqrt(3), rel=5e-3,
                                                                                    abs=0)
    # A fundamental 1% short of G X_in (compression) is 1% of distortion.
    i_a = DC0_A + 0.99 * (linear_a() - DC0_A)
    assert sine.distortion_of(i_a, vin_v(), VO_V, G_S, A_V, DC0_A) == pytest.approx(0.01, rel=5e-3, abs=0)


@pytest.mark.parametrize("count", [N - 1, N + 1])
def test_a_window_one_sample_off_eight_periods_fails(count):
    with pytest.raises(sine.SineError, match=f"{count} samples; the FFT's window needs exactly {N}"):
        sine.distortion_of(np.full(count, DC0_A), np.full(count, VO_V), VO_V, G_S, A_V, DC0_A)
    with pytest.raises(sine.SineError, match="vin_v holds"):
        sine.distortion_of(linear_a(), np.full(count, VO_V), VO_V, G_S, A_V, DC0_A)


@pytest.mark.parametrize("change,message", [
    (dict(g_s=0j), "not zero"),
    (dict(g_s=complex(math.nan, 0)), "finite"),
    (dict(g_s="6.7e-9"), "complex number"),
    (dict(amplitude_v=0.0), "amplitude_v must be above zero"),
    (dict(dc0_a=math.inf), "dc0_a must be a finite"),
    (dict(periods=0), "periods must be a whole number"),
    (dict(i_a=np.where(np.arange(N) == 5, math.nan, linear_a())), "not finite"),
    (dict(i_a=np.zeros((2, N // 2))), "one column"),
])
def test_garbled_input_fails_with_its_name(change, message):
    given = dict(i_a=linear_a(), vin_v=vin_v(), vo_v=VO_V, g_s=G_S, amplitude_v=A_V, dc0_a=DC0_A)
    given.update(change)
    with pytest.raises(sine.SineError, match=message):
        sine.distortion_of(**given)


# ---- The ladder and its crossings --------------------------------------------------------------

def test_the_ladder_is_16_logarithmic_rungs_from_0_5_to_40_mv():
    ladder = sine.ladder_v()
    assert len(ladder) == 16
    assert ladder[0] == pytest.approx(0.5e-3, rel=1e-12, abs=0)
    assert ladder[-1] == pytest.approx(40e-3, rel=1e-12, abs=0)
    assert np.allclose(ladder[1:] / ladder[:-1], 80 ** (1 / 15), rtol=1e-12, atol=0)  # 1.3393 a rung


def square_law(a2pct_v):
    """Distortions 0.02 (A/a2pct)^2 on the ladder: a power law, so log-log interpolation is exact."""
    ladder = sine.ladder_v()
    return ladder, 0.02 * (ladder / a2pct_v) ** 2


@pytest.mark.parametrize("a2pct_v", [10e-3, 0.5e-3 * 1.01, 40e-3 * 0.99])  # mid-ladder, just inside each end
def test_the_2_pct_point_is_interpolated_in_log_log(a2pct_v):
    crossing = sine.two_percent_amplitude_v(*square_law(a2pct_v))
    assert crossing.amplitude_v == pytest.approx(a2pct_v, rel=1e-9, abs=0)
    assert crossing.note == ""


def test_a_2_pct_point_past_either_end_is_read_at_that_end_with_a_note():
    low = sine.two_percent_amplitude_v(*square_law(0.5e-3 * 0.99))
    assert low.amplitude_v == pytest.approx(0.5e-3, rel=1e-12, abs=0)
    assert "first rung (0.5 mV), past 2%" in low.note and "a2pct_mv is read there" in low.note
    high = sine.two_percent_amplitude_v(*square_law(40e-3 * 1.01))
    assert high.amplitude_v == pytest.approx(40e-3, rel=1e-12, abs=0)
    assert "last rung (40 mV), under 2%" in high.note
    assert "error" not in (low.note + high.note).lower()


def cube_law_amplitude(a_v, vn_v):
    """Distortions c A^2 whose rms c A^3/sqrt 2 equals vn_v at a_v: c = vn sqrt 2 / a^3."""
    ladder = sine.ladder_v()
    return ladder, vn_v * math.sqrt(2) / a_v ** 3 * ladder ** 2


@pytest.mark.parametrize("a_v", [3e-3, 0.5e-3 * 1.01, 40e-3 * 0.99])
def test_the_dfdr_point_is_where_the_distortion_rms_meets_the_noise(a_v):
    vn_v = 50e-6
    crossing = sine.dfdr_amplitude_v(*cube_law_amplitude(a_v, vn_v), vn_v)
    assert crossing.amplitude_v == pytest.approx(a_v, rel=1e-9, abs=0)
    assert crossing.note == ""


def test_a_dfdr_point_past_either_end_is_read_at_that_end_with_a_note():
    vn_v = 50e-6
    low = sine.dfdr_amplitude_v(*cube_law_amplitude(0.5e-3 * 0.99, vn_v), vn_v)
    assert low.amplitude_v == pytest.approx(0.5e-3, rel=1e-12, abs=0)
    assert "first rung (0.5 mV), past the noise's 50 uV; dfdr_db is read there" in low.note
    high = sine.dfdr_amplitude_v(*cube_law_amplitude(40e-3 * 1.01, vn_v), vn_v)
    assert high.amplitude_v == pytest.approx(40e-3, rel=1e-12, abs=0)
    assert "last rung (40 mV), under the noise's 50 uV" in high.note


def test_the_first_upward_crossing_is_taken():
    # 1%, 3%, 1%, 3%: the crossing lies between the first two rungs, at sqrt of their ratio (halfway in log).
    crossing = sine.two_percent_amplitude_v([1e-3, 2e-3, 4e-3, 8e-3], [0.01, 0.03, 0.01, 0.03])
    expected = math.exp(math.log(1e-3) + math.log(2) * math.log(2) / math.log(3))
    assert crossing.amplitude_v == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("amplitudes,distortions,message", [
    ([1e-3], [0.01], "two rungs"),
    ([1e-3, 2e-3], [0.01], "matching"),
    ([1e-3, 2e-3], [0.01, 0.0], "above zero"),
    ([1e-3, 2e-3], [0.01, math.nan], "finite"),
    ([2e-3, 1e-3], [0.01, 0.03], "must rise"),
])
def test_a_garbled_ladder_fails(amplitudes, distortions, message):
    with pytest.raises(sine.SineError, match=message):
        sine.two_percent_amplitude_v(amplitudes, distortions)


def test_the_dynamic_range_by_hand():
    # A = sqrt 2 x 10 mV peak is 10 mV rms; over 10 uV rms that is 1000, 60 dB.
    assert sine.dynamic_range_db(math.sqrt(2) * 10e-3, 10e-6) == pytest.approx(60.0, rel=1e-12, abs=0)
    with pytest.raises(sine.SineError, match="vn_v must be above zero"):
        sine.dynamic_range_db(10e-3, 0.0)


# ---- The waveform file -------------------------------------------------------------------------

ROWS = (sine.SETTLE_PERIODS + sine.PERIODS) * sine.POINTS_PER_PERIOD + 1  # 10,241: 0 to 10 ms, both ends
STEP_S = 1 / (sine.F_SINE_HZ * sine.POINTS_PER_PERIOD)


def write_waveform(path, time_s):
    i_a = np.arange(len(time_s)) * 1e-15
    vin = VO_V + A_V * np.sin(2 * math.pi * sine.F_SINE_HZ * time_s)
    rows = "\n".join(f"{t:.10e} {i:.10e} {v:.10e}" for t, i, v in zip(time_s, i_a, vin))
    path.write_text(" time i(vhold) v(in)\n" + rows + "\n")


def test_the_window_is_the_last_eight_periods_cut_exactly(tmp_path):
    path = tmp_path / "sine_1.txt"
    write_waveform(path, np.arange(ROWS) * STEP_S)
    i_a, vin = benches.read_waveform(str(path))
    assert len(i_a) == len(vin) == N
    assert i_a[0] == pytest.approx(2048e-15, rel=1e-9, abs=0)       # the sample at 2 ms
    assert i_a[-1] == pytest.approx(10239e-15, rel=1e-9, abs=0)     # the last before 10 ms
    assert vin[0] == pytest.approx(VO_V, rel=1e-9, abs=0)


def test_a_waveform_off_the_fixed_grid_fails(tmp_path):
    path = tmp_path / "sine_1.txt"
    with pytest.raises(benches.BenchError, match="wrote no"):
        benches.read_waveform(str(path))
    # ngspice's own time points: 10,248 where the grid has 10,241
    write_waveform(path, np.linspace(0, 10e-3, 10248))
    with pytest.raises(benches.BenchError, match="10248 time points where the fixed grid has 10241"):
        benches.read_waveform(str(path))
    # the right count, off the grid
    write_waveform(path, np.arange(ROWS) * STEP_S * 1.001)
    with pytest.raises(benches.BenchError, match="not the fixed grid"):
        benches.read_waveform(str(path))
    path.write_text(" time i(vhold) v(in)\n0 1 x\n")
    with pytest.raises(benches.BenchError, match="not a table of numbers"):
        benches.read_waveform(str(path))
    path.write_text(" time i(vhold)\n0 1\n1 2\n")
    with pytest.raises(benches.BenchError, match="three columns"):
        benches.read_waveform(str(path))


def grid_table(offset_steps):
    """A waveform table on the fixed grid with its last time point moved by offset_steps of a step."""
    time_s = np.arange(ROWS) * STEP_S
    time_s[-1] += offset_steps * STEP_S
    return np.column_stack([time_s, np.zeros(ROWS), np.full(ROWS, VO_V)])


def test_the_grid_holds_to_a_thousandth_of_a_step():
    assert len(sine.waveform_window(grid_table(0.5e-3))[0]) == N
    assert len(sine.waveform_window(grid_table(-0.5e-3))[0]) == N
    for offset in (1.5e-3, -1.5e-3):
        with pytest.raises(sine.SineError, match="not the fixed grid"):
            sine.waveform_window(grid_table(offset))


@pytest.mark.parametrize("table,message", [
    (np.zeros((ROWS, 2)), "three columns"),
    (np.zeros(ROWS), "three columns"),
    (np.where(np.arange(ROWS)[:, None] == 7, math.nan, grid_table(0.0)), "not finite"),
])
def test_a_garbled_waveform_table_fails(table, message):
    with pytest.raises(sine.SineError, match=message):
        sine.waveform_window(table)


# ---- The deck ----------------------------------------------------------------------------------

def settings_for(folder, header, netlist):
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_CORNER": "tt_27c", "temp_c": 27.0, "vdd_v": 1.0}


@pytest.mark.ngspice
def test_the_sine_source_takes_its_amplitude_from_alter_and_linearize_gives_the_grid(tmp_path):
    # The syntax the deck uses: `alter @vin[sin] = [ 0 A f ]`, numbers only; then linearize onto tstep.
    deck = """* alter of a sine source's amplitude, linearize onto the fixed grid
vbias bias 0 dc 0.3
vin in bias dc 0 sin(0 0 1k)
r1 in 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
alter @vin[sin] = [ 0 0.01 1k ]
tran 9.765625e-07 0.01 0 9.765625e-07
let raw_points = length(time)
print raw_points
linearize i(vin) v(in)
let grid_points = length(time)
print grid_points
wrdata wave.txt i(vin) v(in)
.endc
.end
"""
    run = spice.run(deck, str(tmp_path), "alter")
    assert run.value("raw_points") != ROWS  # ngspice's own steps are not the grid
    assert run.value("grid_points") == ROWS
    _, vin = benches.read_waveform(str(tmp_path / "wave.txt"))
    # linearize draws straight lines between ngspice's own points: up to (w h)^2/8 = 4.7e-6 of A off the sine.
    assert vin == pytest.approx(0.3 + 0.01 * np.sin(WT), rel=0, abs=0.01 * 1e-5)


# The whole bench on a hand-made circuit in gmc_integrator's place (a test circuit, never the block):
# OUT carries -kb s (u + c3 u^3), u = v(IN) - v(REF), REF = (VP + VN)/2 (an E source), s = VP - VN; a
# resistor R from OUT to REF (its noise is the run's); C from OUT to ground; Cf from IN to OUT.
# Unity feedback: Vo = REF, fc = (kb s + 1/R)/(2 pi C). Held: G = -kb s + j w Cf, and the cubic leaves
# kb s c3 A^3 sin^3, of rms kb s c3 A^3 sqrt(5/16), so dist = kb s c3 A^2 (sqrt 10/4)/|G|.
HAND_C_F, HAND_CF_F = 1e-12, 0.9e-12
HAND_SPAN_V = 0.5
HAND_G_TOTAL_S = 2 * math.pi * HAND_C_F * 1e3             # fc = 1 kHz at 0.5 V
HAND_R_OHM = 1 / (0.1 * HAND_G_TOTAL_S)                    # a tenth of the conductance
HAND_KB_S_PER_V = 0.9 * HAND_G_TOTAL_S / HAND_SPAN_V
HAND_C3_PER_V2 = 252.98                                     # dist = 2% at 10 mV were G real


def hand_circuit(folder):
    header = folder / "header.spice"
    header.write_text(f".temp 27\n.option gmin={spice.GMIN_S:g}\n")
    netlist = folder / "circuit.spice"
    netlist.write_text(f""".subckt gmc_integrator IN OUT VP VN VNW VSUB
* A test circuit for the sine bench, not the block: a cubic transconductor with a feedthrough capacitor.
eref ref vn vp vn 0.5
bcore out ref i = {HAND_KB_S_PER_V:.9g} * (v(vp) - v(vn)) * (v(in, ref) + {HAND_C3_PER_V2:g} * v(in, ref)^3)
rnoise out ref {HAND_R_OHM:.9g}
cout out 0 {HAND_C_F:g}
cfeed in out {HAND_CF_F:g}
.ends
""")
    return header, netlist


@pytest.mark.ngspice
def test_the_bench_reads_the_hand_circuits_distortion(tmp_path):
    header, netlist = hand_circuit(tmp_path)
    benches.LAUNCHES.clear()
    # The hand circuit has no design record: a stand-in tool gives the tie and, for the symmetric-sinh line the
    # bench prints beside its figure, a kappa of 0.7 for both devices.
    tool = types.SimpleNamespace(record={"body_tie": "source"},
                                 prediction=lambda span_v: {"kappa_n": 0.7, "kappa_p": 0.7})
    lines = benches.run_sine(settings_for(tmp_path, header, netlist), tool)
    assert benches.LAUNCHES == ["sine"]
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}
    assert printed["span_1khz_v"] == pytest.approx(HAND_SPAN_V, rel=1e-4, abs=0)
    g = complex(-HAND_KB_S_PER_V * HAND_SPAN_V, 2 * math.pi * 1e3 * HAND_CF_F)   # 135 degrees
    assert printed["g_abs_s"] == pytest.approx(abs(g), rel=1e-3, abs=0)
    assert printed["g_phase_deg"] == pytest.approx(135.0, abs=0.1)
    # dist = 0.02 at A^2 = 0.08 |G| / (sqrt 10 c3 kb s): 11.9 mV with |G| = sqrt 2 kb s.
    gain = HAND_KB_S_PER_V * HAND_SPAN_V * HAND_C3_PER_V2 * math.sqrt(10) / 4 / abs(g)   # dist / A^2
    a2pct_v = math.sqrt(0.02 / gain)
    assert printed["a2pct_mv"] == pytest.approx(a2pct_v * 1e3, rel=5e-3, abs=0)
    for k, amplitude_v in enumerate(sine.ladder_v(), start=1):
        # The lowest rung's 3.5e-5 reads 0.2% high: the run's own floor (integration and linearize).
        assert printed[f"dist_pct_{k}"] == pytest.approx(gain * amplitude_v ** 2 * 100, rel=0.01, abs=0), k
    # Noise: R's share of kT/C, 1 Hz to 100 kHz: kT/C (1/R)/(kb s + 1/R) (2/pi)(atan 100 - atan 0.001).
    kt_j = 1.380649e-23 * 300.15
    vn_v = math.sqrt(kt_j / HAND_C_F * 0.1 * 2 / math.pi * (math.atan(100) - math.atan(1e-3)))
    assert printed["vn_rms_uv"] == pytest.approx(vn_v * 1e6, rel=0.02, abs=0)
    # DFDR: gain A^3/sqrt 2 = vn, with the bench's own vn.
    vn_bench_v = printed["vn_rms_uv"] * 1e-6
    dfdr_v = (vn_bench_v * math.sqrt(2) / gain) ** (1 / 3)
    assert printed["dfdr_amplitude_mv"] == pytest.approx(dfdr_v * 1e3, rel=5e-3, abs=0)
    assert printed["dldr_db"] == pytest.approx(sine.dynamic_range_db(printed["a2pct_mv"] * 1e-3, vn_bench_v),
                                               abs=1e-3)
    assert printed["dfdr_db"] == pytest.approx(sine.dynamic_range_db(printed["dfdr_amplitude_mv"] * 1e-3,
                                                                     vn_bench_v), abs=1e-3)
    assert not [line for line in lines if line.startswith("note:")]


# ---- The bench on the block's schematic at tt 27 C (ngspice) ------------------------------------

@pytest.mark.ngspice
def test_the_sine_bench_on_the_block_launches_once(signoff_like):
    # The environment signoff gives a bench at tt 27 C (tests/conftest.py, signoff_like).
    benches.LAUNCHES.clear()
    lines = benches.run_sine(benches.environment(), benches.Tool("tt_27c"))
    assert benches.LAUNCHES == ["sine"]
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}
    for name in ("a2pct_mv", "dldr_db", "dfdr_db", "vn_rms_uv", "span_1khz_v", "fc_used_hz"):
        assert name in printed, name
    assert 5.0 < printed["a2pct_mv"] < 40.0
    assert printed["fc_used_hz"] == pytest.approx(1e3, rel=5e-3, abs=0)
    # The project's second simulation of a2pct: the study's dc transfer at tt 27 C, within 5%.
    measured = {r["corner"]: r for r in study.read_measured("docs/attempts/row3_long_mn_short_mp")}
    assert printed["a2pct_mv"] == pytest.approx(measured["tt_27c"]["a2pct_mv"], rel=0.05, abs=0)
    assert not [line for line in lines if "error" in line.lower()]
