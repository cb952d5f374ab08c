# Listed misses

Cases that fail, or figures that miss, kept in and printed; none of them fails
CI. Each names the test or run that shows it.

| where | what misses | shown by |
|---|---|---|
| kappa and I0 against a second simulation, span 1.0 V | Isum 511% high and gm 937% high against ngspice's operating point of the pair (tt 27 C, the block's design MN 1/8 um, MP 2/8 um, fixed well; `make pair-check` of 2026-12-23 on the combined set): Vgs is 0.47 V, out of weak inversion, where one exponential does not hold. The sizing reads the simulated tables instead. The 0.25 V span, a miss of 52% before issue 9, now agrees within 6.5% (Isum) and 5.6% (gm): ngspice's default gmin had held Vo there | tests/test_pair_check.py (xfail, strict) |
| sizing and the body-tie study | no measured attempt meets row 1's floor or row 3 at every corner: on the combined set (study run of 2026-12-23) the three attempts' best worst-corner figures are 1879 Hz (floor, fixed well, fs 85 C, against 200 Hz) and 7.19 mV (2% input, source tie, fs -20 C, against 10 mV). The sizing's search now predicts one design that meets row 3 (fixed well, MN 0.42/8, MP 2/2 um, 10.2 mV) at a floor of 22.9 kHz; it is not measured yet (issue 10) | docs/design.md, docs/study.md, docs/attempts/sizing_default |
| characterisation, white noise | the kit's model gives a diode-connected nfet a white current noise near 2 times 2qI, and a pfet near 0.65 times, at 0.1 nA (data/flicker.csv): the shot-noise law of the reference paper, Equation 4, is not what ngspice simulates. The noise prediction of row 5 uses Equation 5 with kappa from g_out and Isum, so it inherits this | data/flicker.csv |
| reference paper figures | the sine input's DLDR recomputes to 45.39 dB against the documented 45.5 dB (Section VI); the other seven figures agree within 0.02 dB. Compared and printed only | `peak-range paper` |
| first design record | its MiM capacitance, 0.99994 pF at 22.21 um, came from a wrong expression. On the combined library, which signoff loads, the MiM is 2 fF/um2 (W + 0.15 um)^2 with no edge term: 22.20 um gives 0.99905 pF, so the MiM is now 22.215 um, 1.0004 pF. The old test of the expression could not fail (pytest.approx's absolute 1e-12 swamped a pF); it now has abs=0 | tests/test_layout_primitives.py, tests/test_spice.py |
| laws brief | the brief asked for the bias point to move toward the weaker device's rail with unequal I0; the law moves it toward the stronger device's rail (Vo = (VN + VP)/2 + Ut ln(I0p/I0n)/(2 kappa) for a saturated source-tied pair). The test holds the law's sense | tests/test_laws.py |
| characterisation, sweep reader (mended) | a wrdata sweep with a row cut short raised numpy's ValueError, not SpiceError, so `peak-range characterise` ended in a traceback. Found by the test written for it; read_sweep now turns it into a SpiceError naming the file, and the test passes | tests/test_characterise.py::test_a_sweep_cut_short_fails_as_a_spice_error |
| tests, pytest.approx (mended) | pytest.approx adds an absolute tolerance of 1e-12 to its relative one unless told abs=0. In SI units that swamps fA currents, fS conductances and pF capacitances: 45 comparisons of the suite could not fail for such values (the MiM's 999 fF against anything within 1 pF; a g_out of 7.8e-18 S against 6.4e-18 S). Each now has abs=0 and passes on the clean tree | tests/test_laws.py, test_characterise.py, test_distortion.py, test_noise.py, test_ratios.py, test_sizing.py, test_spice.py, test_layout_primitives.py |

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
