# Listed misses

Cases that fail, or figures that miss, kept in and printed; none of them fails
CI. Each names the test or run that shows it.

| where | what misses | shown by |
|---|---|---|
| kappa and I0 against a second simulation, span 1.0 V | on the block (well_knee, MN 0.42/20 um, MP 4/16 um x2; `make pair-check`, tests/test_pair_check.py, 2026-12-24): at 1.0 V Isum from the fitted kappa and I0 is 907% high and gm 2059% high, the devices out of weak inversion, where one exponential does not hold. 0.25 V and 0.5 V are met (at 0.5 V gm 8.7%, Isum 5.4%; on the block before, 0.5 V missed at 12.4%). The sizing reads the simulated tables, not these fits | tests/test_pair_check.py (xfail, strict, 1.0 V) |
| sizing and the study, row 1 | no searched size meets row 1's floor: the sizing's 10206 candidates (search of 2026-12-24, with each finger's junctions) predict none under 226 Hz, none under 621 Hz among those that meet the top of the band, and none under 3.4 kHz among those that also meet row 3; eight attempts measured by the study all miss it, best 1875 Hz (tie_fixed_well, fs 85 C), the block 35.0 kHz in the study and 33.2 kHz on the extracted netlist (signoff run of 2026-12-24) | docs/design.md, docs/study.md |
| sizing, row 3 by prediction | the sizing's own pick (docs/attempts/sizing_default) meets row 3 by prediction by 0.13 dB (10.15 mV, fs -20 C) and misses it measured (9.71 mV, the tool 4.5% high there); the tool reads the 2% input up to 9% high at the cold corners of some sizes (tie_centred), so a pick with a thin margin lands on either side. The block was chosen from measured attempts instead | docs/study.md |
| the tool against the study, fc past 20% | fc_floor_hz: sizing_default at ff 85 C (-22.4%) and fs 85 C (-26.1%); row3_wide_mp at ff 85 C (-20.8%) and fs 85 C (-23.5%). The tool reads the hot floors of wide pfets low: the leakage that sets them is not in the tables' drain factor, taken at one Vgs. fc_top is within 3% everywhere | docs/study.md (each attempt's "Tool error past" line) |
| the tool against the study, a2pct past 7% | tie_centred: tt, ss, ff and fs -20 C (+7.0 to +8.7%, the tool high); tie_source: fs 85 C (-15.1%); row3_long_mn_short_mp (the block): tt, ss, ff, sf and fs -20 C (-7.3 to -8.3%, the tool low, on the safe side); row3_wide_mp: fs 85 C (+18.5%); row3_centred: every -20 C corner, ff 85 C and fs 27 C (-8.3 to -13.1%) and fs 85 C (+29.9%). At 85 C these corners read rows 2 to 4 at the floor span, out of weak inversion | docs/study.md |
| the kit's nf form | a device drawn W = F w, nf = F simulates up to 48% away from F fingers of w at fs 85 C (the narrowest pfet, 0.42 um x 2 at 0.35 um; 34% for the nfet; 3.6% for the widest pfet): the kit's delvto reads the total W. The schematic draws fingers as W = w, nf = 1, mult = F instead, which ngspice holds within 0.004% of the layout's extraction; eleven points stay as listed misses (xfail, strict) | tests/test_fingers.py |
| characterisation, white noise | the kit's model gives a diode-connected nfet a white current noise near 2 times 2qI, and a pfet near 0.65 times, at 0.1 nA (data/flicker.csv): the shot-noise law of the reference paper, Equation 4, is not what ngspice simulates. The noise prediction of row 5 uses Equation 5 with kappa from g_out and Isum, so it inherits this | data/flicker.csv |
| reference paper figures | the sine input's DLDR recomputes to 45.39 dB against the documented 45.5 dB (Section VI); the other seven figures agree within 0.02 dB. Compared and printed only | `peak-range paper` |
| first design record | its MiM capacitance, 0.99994 pF at 22.21 um, came from a wrong expression. On the combined library, which signoff loads, the MiM is 2 fF/um2 (W + 0.15 um)^2 with no edge term: 22.20 um gives 0.99905 pF, so the MiM is now 22.215 um, 1.0004 pF. The old test of the expression could not fail (pytest.approx's absolute 1e-12 swamped a pF); it now has abs=0 | tests/test_layout_primitives.py, tests/test_spice.py |
| laws brief | the brief asked for the bias point to move toward the weaker device's rail with unequal I0; the law moves it toward the stronger device's rail (Vo = (VN + VP)/2 + Ut ln(I0p/I0n)/(2 kappa) for a saturated source-tied pair). The test holds the law's sense | tests/test_laws.py |
| characterisation, sweep reader (mended) | a wrdata sweep with a row cut short raised numpy's ValueError, not SpiceError, so `peak-range characterise` ended in a traceback. Found by the test written for it; read_sweep now turns it into a SpiceError naming the file, and the test passes | tests/test_characterise.py::test_a_sweep_cut_short_fails_as_a_spice_error |
| tests, pytest.approx (mended) | pytest.approx adds an absolute tolerance of 1e-12 to its relative one unless told abs=0. In SI units that swamps fA currents, fS conductances and pF capacitances: 45 comparisons of the suite could not fail for such values (the MiM's 999 fF against anything within 1 pF; a g_out of 7.8e-18 S against 6.4e-18 S). Each now has abs=0 and passes on the clean tree | tests/test_laws.py, test_characterise.py, test_distortion.py, test_noise.py, test_ratios.py, test_sizing.py, test_spice.py, test_layout_primitives.py |
| the tool against the extracted block, row 5 (mended) | the first `signoff run` with the ac bench read fc_error_pct 86% at ss_m20c: the extracted netlist gives each finger its source and drain junctions (ad, as, pd, ps), and the characterisation had none, so the kit's model took default junctions whose leakage, at 8 fA, held the floor span at 0.200 V where the extracted block's is 0.285 V. The characterisation and the study's netlists now give each finger the junctions Magic extracts for an end diffusion (0.29 um x W); row 5 is then 9.0% worst (fs_m20c). For F fingers this counts F end diffusions where the layout shares some: up to twice the junction area at OUT | `signoff run` of 2026-12-24; tests/test_search.py::test_the_study_draws_fingers_as_parallel_fingers |
| fault nfet_tenth_width through row 5 | its copy cannot simulate: a tenth of MN's one 0.42 um finger is under the kit's model floor, and signoff counts the crash as no catch; on signoff/pending as gmc_integrator:faults:nfet_tenth_width_fc. The lvs entry catches the fault | `signoff run` (faults) |
| row 1's floor on the extracted block | 4073.2 Hz at fs_85c (worst) and 612.6 Hz at ff_85c, missed there; the stretch row's 20 Hz is missed at five corners. Out of reach (the locked row's `out_of_reach`); the block was re-picked for the least floor that keeps every other row (docs/design.md); signoff/pending keeps the row. The block before floored at 33.18 kHz | `signoff run` of 2026-12-24 |
| the three attempts for row 1's floor | floor_long_pair_top_kept: floor 626.3 Hz worst (sf_85c), missed at 4 corners; floor_narrowest_pair: floor 220.7 Hz (fs_85c), missed at 1 corner, top 3861 Hz (ss_m20c), missed at 5; floor_centred_wide_mn: floor 729.2 Hz (sf_85c), missed at 4, top 10493 Hz, missed at 2, and row 5 28.9% (ff_85c), missed at 13 corners (the tool reads its fc 12 to 29% low, likely MN's gate capacitance taken at one operating point) | `make attempt-sims` (signoff sim ac at 15 corners), each attempt's measured_ac.csv |
| the Verilog-A view against the schematic netlist | on the block (well_knee, MN 0.42/20 um, MP 4/16 um x2), 219 of 225 figures met at the 15 corners and five spans (floor, 0.4 V, 1 kHz, 0.8 V, 1.0 V); the bars are fc 5%, noise 0.5 dB, a2pct 5%. Every fc is met (worst +3.03%, fs_85c, 1.0 V). The view and its check are of the schematic, without the layout's wiring capacitance, so the view's fc lies above the extracted block's at the same span. Four noise figures miss: +0.51 dB at 0.8 V at tt_m20c and sf_27c, -0.58 dB at fs_m20c's 1.0 V and fs_85c's 0.8 V. The view's white noise moves from 2 q I toward the gm-based form by r = gms Ut / I with one factor a corner sized at the 1 kHz span, and past that span the kit's channel noise moves faster (cold) or slower (fast nfet) than that weight. Two a2pct figures miss: +5.54% at ss_m20c's 0.4 V and -5.31% at fs_m20c's floor, cold weak inversion near the floor's edge of the ln I series, where its curvature is least certain. Each is a strict xfail | `make va-check` (run of 2026-12-24), tests/test_vacheck.py::test_a_listed_miss |
| the kit's channel noise at the smallest currents | BSIM4's tnoimod 1 channel noise divides by IdovVds floored at 1e-9 S a finger, so below about 30 to 45 pA a finger ngspice's .noise falls as Id squared. At 25 of the check's 75 floor and 0.4 V points (the floor at every corner but ff_85c and fs_85c, and 0.4 V at every corner but tt_85c, ff_85c and fs_85c) a device is clamped and its channel noise lies under shot noise; there the view is held against a shot-noise hand calculation (the transistor's own spectrum with its two channel terms replaced by 2 q Isum through its own transfer), and the transistor's .noise is printed beside it. At tt_27c's floor the clamp's own hand calculation meets each device's .noise channel term within 1% | `make va-check` (run of 2026-12-24), tests/test_vacheck.py::test_the_clamp_hand_calculation_is_the_kits_noise |
| bank tuning against ngspice at fs_85c | `make bench-tune` (run of 2026-12-24) picks, at each corner, channels between the tool's own floor and top there. On the block, tt_27c and ss_m20c compare five channels each within 1.3 mV. At fs_85c the tool reads fc 17% low at the floor span (3592 Hz against ngspice's 4312 Hz), so its spans lie 13.6 to 14.9 mV above ngspice's for channels 73 to 100, past the bench's 5 mV, and channel 64 (3748 Hz) is tuned by the tool and below ngspice's floor; the target exits 1 with these five misses. The cause is the node capacitance. At the floor span (0.4794 V) an ngspice .op of the schematic gives Vo 0.35595 V and g_out 3.3296e-8 S against the tool's 0.35592 V and 3.3319e-8 S, but the tool takes MP's cgg from data/device_caps.csv at one bias point, 448 fF, where MP in deep weak inversion (Vsg 0.123 V, Vsb 0.52 V) has 214 fF. With ngspice's capacitances g/(2 pi C) is 4256 Hz. The drain factor (gds 0.64 against 0.49 nS), the junction leakage (0.9 pA) and the well current (none below the knee) are each under 0.5% of g. Mending it needs a bias-dependent cgg table in the characterisation and the sizing. On the block before, fs_85c compared nothing (its floor lay above the bank) | `make bench-tune` (peak_range.tune bench), tests/test_tune.py::test_a_corner_where_nothing_is_compared_is_a_miss |
| the bank tuning's speed against ngspice | the tool tunes a channel at a corner in 0.09 to 0.16 ms of CPU and ngspice's bisection in about 130 to 160 ms, so the ratio was 1480, 976 and 1640 over three runs of `make bench-tune` and `make bench-size` on 2026-12-24: one run lies under 1000. The CPU times of this machine move by a third from run to run; the bench times one run of each side | `make bench-tune`, `make bench-size` (runs of 2026-12-24), docs/benchmarks.md |
| the ac bench below a 15 mHz floor | fc_from_response refuses a response that has not flattened at the sweep's 1 mHz start (log-log slope between the first two points past 5e-3, a single pole at 15 mHz, read 0.45% high). The block's coldest floor is 33 mHz (ss_m20c, signoff run of 2026-12-24); a design whose floor lies below about 15 mHz at some corner stops the ac bench there with that message rather than printing a figure 0.5% or more high | tests/test_benches.py::test_a_pole_near_the_sweeps_start_fails |
| the sizing's pick against signoff's benches, row 5 | the search of 2026-12-24 picks well_knee, MN 0.42/20 um, MP 4/20 um x4 (docs/attempts/sizing_default, and the same sizes as docs/attempts/pick_knee_long_mp), which meets every binding row by prediction with its margins. Measured on its extracted layout it misses fc_prediction at fs_85c (23.6%), and pick_knee_mp16 (MP 4/16 um x4) misses it by 20.4%: the tool reads the hot floor of a wide, long pfet low, the leakage that sets it not being in the tables' drain factor (taken at one Vgs). The block is the measured best instead (docs/design.md) | `make attempt-sims` (run of 2026-12-24), docs/attempts/pick_*/measured_ac.csv |
| the tool's fc at the top under the knee | the tool reads fc at the 1.0 V span 8 to 15% high on the block (worst 15.0% at ff_27c, the block's row-5 figure), against at most 9% on the fixed-well block before: MP's forward-biased body (-0.3 V) lies between the tables' Vsb points of -0.2 and -0.4 V, and the well's junction current is not in the tables | `signoff run` of 2026-12-24 (ac bench, top_fc_tool_pct) |
| stretch row dfdr_sine | 39.38 dB at ff_m20c against 40 dB, missed at four corners; the block before met it (41.17 dB). The smaller 2% input of the re-picked block (10.33 mV worst) lowers it. A stretch row gates nothing | `signoff run` of 2026-12-24 |
| the top at low supply | at the crossing ss_m20c_0v9 (ss, -20 C, the high MiM, the well rail and the top span at 0.9 V) the top is 14068 Hz against 20 kHz; the specification reads the top at a 1.0 V span, which a 0.9 V supply cannot give. Mending it needs about 1.4 times the top current, a stronger MP, which raises the hot floor; the design is not changed for it. The row brief:release2:corner_crossings on signoff/pending names it (a row of its own would need a reason starting with 'tool:' to pass the lock) | `make crossings` (run of 2026-12-24), docs/crossings.md |

## Mutants that lived (issue 9, item 10)

A random draw of 24 single changes over the tool's modules, the whole suite run
on each, left these alive. Each was applied again by hand to a copy of the tree
(one line edited), and the whole suite run there; the clean tree passes every
test named below. Where the line holds the changed text twice, each was applied
apart (a, b).

| mutant | why no test saw it | killed by (on the mutated copy) |
|---|---|---|
| sizing.solve_spans, `net`: MN's Vgs `vo - vn` as `vo + vn` | changes nothing while VN = 0 (source and fixed-well ties); no test ran the centred tie through the sizing | tests/test_solve_spans.py: test_bias_point_is_the_laws_at_every_span[centred-*], test_centred_tie_by_hand_at_a_saturated_span, test_a_stronger_pfet_raises_vo_in_both_orders (4 fail) |
| the same line, MN's Vds `vo - vn` as `vo + vn` | changes nothing while VN = 0, and with VN above 0 only where MN leaves saturation | test_bias_point_is_the_laws_at_every_span[centred-*], test_a_stronger_pfet_raises_vo_in_both_orders (3 fail) |
| `net`: MP's Vds `vp - vo` as `vp + vo` | moves Vo only where MP leaves saturation (spans of a few Ut), below every floor span the tests read | test_bias_point_is_the_laws_at_every_span for every tie (0.06 and 0.12 V spans), test_a_stronger_pfet_raises_vo_in_both_orders, test_equal_devices_sit_mid_span_with_the_linear_region_g_out and tests/test_sizing.py::test_size_writes_the_best_design_even_when_it_misses (10 of the 16 tests that fail or stop; with issue 9's axis checks the sizing's fixture now stops too, on Vds past the sweeps). MP's Vgs `vp - vo` as `vp + vo` was already killed by tests/test_sizing.py |
| the bracket's `vo[rows, k - 1]` as `vo[rows, k + 1]` | the bisection then closes on the grid point past the crossing: Vo off by up to 2/400 of the span, fc by a few percent, inside the 10% of test_fc_top_against_a_second_simulation | test_bias_point_is_the_laws_at_every_span (Vo within 1e-8 V of laws.self_bias_point), test_centred_tie_by_hand_at_a_saturated_span, test_equal_devices_sit_mid_span_with_the_linear_region_g_out (8 fail) |
| the bracket's `d[rows, k - 1]` as `d[rows, k + 1]` | no output could show it: d_lo and d_hi were carried through the bisection and never read; it decided on the sign of d_mid alone. An equivalent mutant. The two dead names are now removed from solve_spans, so the line is gone | none needed |
| `net_a`: MP's Vds `vp1 - v` as `vp1 + v` | changes g_out only where MP leaves saturation | test_bias_point_is_the_laws_at_every_span (g_out within 1e-4 of the laws'), test_equal_devices_sit_mid_span_with_the_linear_region_g_out, test_size_writes_the_best_design_even_when_it_misses (10 fail). MP's Vgs there was already killed by tests/test_sizing.py |
| laws.net_current_leaving_out_a: `v_v - rails.vn` as `v_v + rails.vn` | changes nothing while VN = 0. The centred case of tests/test_laws.py::test_g_out_matches_a_central_difference did compare 7.8e-18 S against 6.4e-18 S and passed: pytest.approx adds an absolute 1e-12 to its relative tolerance unless told abs=0 | test_g_out_matches_a_central_difference[centred-0.05-pair4] (now abs=0), test_net_current_of_the_centred_tie_by_hand (2 fail) |
| characterise's drain table: the point `4 * ut` as `4 / ut` | the tests ran the characterisation (tests/test_sizing.py) but read no drain cell; np.interp holds 155 V at the sweep's 1.8 V end, so the cell read I(1.8 V)/I(0.5 V) | tests/test_characterise.py::test_drain_table_reads_the_sweep_at_4_ut (one ngspice launch, tt 27 C: each device's cell between its sweep's ratios at 100 and 110 mV, and under the law's (1 - e^-4)/(1 - e^(-0.5/Ut)) = 0.98168) (1 fail) |
| study's crossing: `ys[k - 1]` as `ys[k + 1]` (a: numerator, b: denominator), `xs[k] - xs[k - 1]` as a sum | study.crossing is gone: issue 9 moved the study's floor span and 1 kHz span to peak_range/spans.py. The same changes were made there: `head[k - 1]` as `head[k + 1]` (a, b), `(hi - lo)` as `(hi + lo)` in headroom_floor, `(s1 - s0)` as `(s1 + s0)` and `f0` as `f1` in span_for_fc | tests/test_study.py::test_the_studys_floor_span_is_linear_between_its_two_grid_neighbours, test_the_studys_1khz_span_is_log_fc_between_its_two_grid_neighbours (neighbours of unequal height either side); each fails on its mutant, and tests/test_spans.py fails too |
| distortion, the normal integrand's log form: `log(2)` as `log(4)` | not alive on this tree: tests/test_distortion.py::test_sinh_form_matches_the_closed_form[5.0-normal] fails on it (at s = 5 the weight lies past u = 30, where the log form is used). The draw's report of it alive was not reproduced | that test, and test_normal_integrand_joins_its_log_form_at_u_30 (the join at u = 30, just past it, and at 31 and 40) (4 fail) |
| ratios, the bisection origin: `* ut_v` as `/ ut_v` | shifts the search variable x = ln(sigma/origin) by a constant, so the same sigmas are tried; only the stop rule, relative to abs(x), changes: 35 steps instead of 34, and a root 1e-10 apart. No figure moves past its tolerance | tests/test_ratios.py::test_the_search_takes_the_hand_counted_steps_at_every_temperature (34 steps by hand at -20, 27 and 85 C) (1 fail) |

## Mutants that lived (a second draw)

A random draw of 24 single changes over benches, sine, tune, mc, spans, picks,
vamodel, datasheet, attempt_sim, spec and inputs, the whole suite run on each,
left eight alive. Each was applied again to a copy of the tree and the named
test run there.

| mutant | killed by, or why it is equivalent |
|---|---|
| datasheet.attempt_rows: `margin(entry, v) < 0` as `<= 0` | tests/test_datasheet.py::test_a_figure_at_its_limit_is_met_and_one_just_past_it_missed (a figure at its limit is met, one 1e-9 past it missed) |
| mc.samples: `math.isfinite(value) and value > 0` as `or` | tests/test_mc.py::test_a_sample_fc_at_or_below_0_hz_or_not_finite_fails (0 and -1 Hz) |
| tune: one `+` of the node capacitance as `-` | tests/test_tune.py::test_ctot_against_a_hand_sum_of_the_table_values (tt_27c, 1.005530506695e-12 F from device_caps.csv, written out); each of the four signs fails it |
| sine: the fixed-grid tolerance `1e-3 * step_s` doubled | tests/test_sine.py::test_the_grid_holds_to_a_thousandth_of_a_step (1.5e-3 of a step fails, 0.5e-3 passes) |
| benches: F_STOP_HZ 10 MHz doubled | tests/test_bench_figures.py::test_the_ac_deck_sweeps_1_mhz_to_10_mhz_at_20_points_a_decade (the rendered deck's .ac lines) |
| benches.fc_from_response: `>` as `>=` in the bisection | equivalent. After 60 halvings the bracket is down to neighbouring floats, where the cubic can give exactly the goal; over 20,155 made-up responses the two forms differ in 4,353 cases, by at most 2.0e-15 relative, nine orders under the six-digit print. No test can tell them apart short of checking rounding bits |
| tune: the rails' linearity tolerance 1e-12 doubled | equivalent. Every tie's rails are linear in the span by construction, and the residual over 20001 spans is 0 for each; the suite passes with 2e-12 |
| tune: the CPU report line | not equivalent: the line said '15 channel-corners' whatever was run. It now counts them, and tests/test_tune.py::test_the_cpu_lines_against_a_hand_computed_ratio holds the ratios against a made-up report (30 as run, 3750 a channel-corner); an inverted ratio, a swapped per-channel ratio and the fixed 15 each fail it |
