# Design-review findings and what covers each

The findings are those of *Design review of the plan* (round 1, findings 1
to 10; round 2, findings 11 to 15; round 3, findings 16 to 20, cited by number). A second review's cases, filed as an issue, are
in doc/design_review.rst. "Not built yet" names the part of the plan
(architecture, section 13, order of work) that will build the cover, and the
issue where one is filed.

| finding | what it asks | covered by | state |
|---|---|---|---|
| 1. Row 1 out of reach with source-tied bodies | bodies on their own ports; the tie a sizing variable; attempts recorded | the schematic and the layout carry VNW and VSUB as ports (signoff's lvs matches IN OUT VP VN VNW VSUB); the sizing searches the three ties; the body-tie study (`make study-runs`, docs/study.md, docs/attempts/tie_*) measured each tie at 15 corners and the fixed well won; the block is row3_long_mn_short_mp on the fixed well (docs/design.md). Three attempts for the floor measured by signoff's ac bench at 15 corners (`make attempt-sims`, docs/attempts/floor_*): best 220.7 Hz at fs_85c (floor_narrowest_pair, which loses the top). The locked row gives tuning_floor those three records as `out_of_reach`; `signoff lock` passes and the row stays on signoff/pending with that best figure | built; the floor is out of reach and stays printed as unmet |
| 2. The span search had no defined result at its bottom end | fc_top and fc_floor read apart; a miss is a printed figure | the ac bench (benches/ac.sp, benches/search.inc, peak_range.benches): fc_top at 1.0 V; the floor by bisection on headroom (40 steps) over [1 mV, 1.8 V], read at 1.8 V with a note where no span gives 4 Ut; the 1 kHz span from the floor up, the floor span with a note where the floor is above 1 kHz, 1.8 V with a note where 1 kHz is not reached. tests/test_benches.py runs each case on a hand-made circuit (test_the_searches_find_the_hand_spans, test_a_floor_past_1_8_v_is_read_there_with_a_note, test_a_floor_above_1_khz_reads_rows_2_to_5_at_the_floor, test_1_khz_not_reached_by_1_8_v_is_read_there_with_a_note) | built (issue 12) |
| 3. One exponential fit per device fails its own 5% gate | device tables; fits in the saturated weak-inversion window only | peak_range.characterise: 5400 fits (15 corners, 72 geometries, 5 drain and body conditions) each in its saturated window (Vds >= 4 Ut, slope within 5% of its median, trimmed until the fit holds 5% in current); worst residual 5.00% (data/kappa_i0.csv, `make characterise`); a fit past 5% is an error (tests/test_characterise.py). The sizing reads the simulated tables, not the fits; the pair check against ngspice misses at 0.25 and 1.0 V (docs/misses.md) | built; two listed misses |
| 4. Unequal kappas spend rows 3 and 4 | margins from the unequal-kappa law | tests/test_laws.py::test_unequal_kappas_give_the_hand_derived_second_order_term and test_equal_kappas_give_no_second_order_term; tests/test_dr_kinds.py::test_the_even_order_term_of_unequal_kappas_costs_range; the sizing states rows 3 and 4 from the unequal-kappa law with local kappas; the block equalises the kappas (MN 0.42/20, MP 4/4 x2) and signoff's dc bench measures row 3 at 13.00 mV worst and the sine bench row 4 at 44.86 dB worst, both at ff_m20c, on the extracted block (`signoff run`, 2026-12-24) | built; rows 3 and 4 met |
| 5. Flicker noise breaks the noise prediction | a flicker term fitted per corner | data/flicker.csv: a .noise run of one diode-connected device per kind and L at 0.1 nA, every corner, fitted to white + flicker/f^slope (tests/test_characterise.py holds the fit on a hand-made spectrum); the sizing and the noise bench print the shot and flicker parts apart (tool_shot_uv, tool_flicker_uv). Signoff's noise bench measures row 5's noise error on the extracted block at every corner: 0.73 dB worst (fs_85c, `signoff run` of 2026-12-24); tests/test_benches.py::test_the_noise_bench_launches_once_and_prints_its_parts | built; row 5 met |
| 6. The tenth-width nfet fault crashes instead of failing row 5 | MN sized for the specification alone; the lvs entry catches | design/gmc_integrator.json gives MN one 0.42 um finger, the study's winner (issue 10; not widened for the fault); the fault tests/faults/nfet_tenth_width.patch draws its diffusion at a tenth of that and its [[fault]] entry fails signoff's lvs (`signoff run --only faults`, 2026-12-24: caught). Its row-5 entry cannot simulate (a tenth of 0.42 um is under the kit's 0.42 um bin) and comes with the row-5 bench as a listed miss | lvs entry built |
| 7. A launch per search step takes CI past its bound | one launch a bench run; a test counts launches | every search of the ac, noise, dc and sine benches runs inside one ngspice launch (.control loops); tests/test_benches.py::test_the_ac_bench_launches_once_and_agrees_with_the_study and test_the_noise_bench_launches_once_and_prints_its_parts count one launch; each bench prints cpu_s (about 2 CPU-s a run). A whole `signoff run` with 15 corners, 30 samples and the faults took 75 s on 8 cores (2026-12-24) | built (issue 12) |
| 8. The kit's fs section is not what its header says | the characterisation table prints which way each corner moves each device | data/threshold_moves.csv; tests/test_characterise.py::test_threshold_moves_name_the_sense_of_each_corner (fs: pfet faster by 160 mV, nfet slower by 25 mV; sf the reverse) | built |
| 9. The bias point drifts across corners | headroom checked at every corner inside fc_floor_hz | the sizing and the study read the floor at every corner as the first span with 4 Ut of headroom on each device (peak_range.sizing.evaluate, peak_range.study.measure_corner; floor spans 0.21 to 0.45 V for the block, docs/study.md); the ac bench reads the floor at every corner as the first span with 4 Ut on each device, on the extracted netlist (`signoff run`: floor spans 0.19 to 0.58 V) | built |
| 10. The tool's fc left out the leakage conductance | g_out as the slope of the full law | tests/test_laws.py::test_g_out_matches_a_central_difference (the analytic slope of the full law, body terms and (1 - exp(-Vds/Ut)) in it, against a finite difference), test_g_out_of_equal_saturated_source_tied_pair_is_kappa_isum_over_ut, test_g_out_at_a_span_of_2_ut_shows_the_linear_region_term (hand factor 1 + 1/(kappa (e - 1))); the sizing's fc_top at tt 27 C against ngspice within 10% (tests/test_sizing.py::test_fc_top_against_a_second_simulation: 153595 against 153482 Hz on the combined set); row 5 on the extracted block: fc_error_pct at most 9.0% (fs_m20c), noise.error_db at most 0.73 dB (fs_85c), `signoff run` of 2026-12-24. Making it pass needed the junctions of each finger in the characterisation (ad, as, pd, ps as Magic extracts them): without them the kit's default junctions moved the floor at ss -20 C and the floor error read 86% | built |
| 11. The tool's process data came from another model set than signoff's | one model set: the combined library's section as signoff loads it | peak_range.spice.write_models writes the process's section of libs.tech/combined/sky130.lib.spice with the sections it calls written out and the specification's passive corner swapped in (`_mm` for mismatch); the characterisation, the study and the pair check load it; the MiM's constants come from the kit's parameters_cap_*.spice (spice.mim_constants). tests/test_spice.py: the written section against ngspice's own `.lib` call (each lvt device at three bias points to 0.1%, tt 27 C and fs 85 C) and the MiM at ss (high) and ff (low) against the expression. No reduced include is kept | built (issue 9) |
| 12. ngspice's default gmin sets the cold floor | gmin 1e-16 S in every deck; AC reference at 1 mHz | `.option gmin=1e-16` in the characterisation template, the study's and the pair check's decks; `[spice] options = "gmin=1e-16"` in signoff/gmc_integrator.toml; the study's AC runs from 1 mHz. tests/test_gmin.py (one launch): the fixed-well floor at tt -20 C within 1% between gmin 1e-16 and 1e-18 S, and V(OUT) moving with the span | built (issues 9 and 12: the benches' decks take gmin from signoff's header) |
| 13. The tenth-width nfet's row-5 entry can only crash | the row-5 entry written all the same, a listed miss while MN has fewer than ten fingers | the [[fault]] nfet_tenth_width_fc (fails = "spec:fc_prediction") is written; its copy cannot simulate (a tenth of 0.42 um), signoff counts no catch, and it stands on signoff/pending as gmc_integrator:faults:nfet_tenth_width_fc with that reason; the lvs entry catches the fault. mim_half_area (fails = "spec:fc_prediction") is caught (`signoff run`, 2026-12-24) | built; one listed miss |
| 14. The sine bench's distortion formula read 141% | G X_in, DC as X_0/N, `linearize` before `wrdata`, a synthetic test | peak_range.sine.distortion_of compares the output with G X_in, takes DC as X_0/N less its value at A = 0 and every other harmonic as 2|X_k|/N; benches/sine.sp linearizes onto 1024 points a period before wrdata. tests/test_sine.py: a known 2% third harmonic, a DC shift, a 90-degree fundamental (reads 0; against G A it would read 141%), a waveform one sample short (fails), and a hand-made circuit through ngspice; at tt_27c the sine bench's 14.871 mV agrees with the dc bench's 14.872 mV (tests/test_benches.py::test_static_and_dynamic_2pct_inputs_agree_at_tt_27c) | built (issue 13) |
| 15. Row 3 was named out of reach on a search too narrow | the search covers fingers, MP of 32 um and more, L to 20 um; attempts measured | the sizing searches 10206 candidates (three ties; Ln, Lp 0.35 to 20 um; MN to 16 um and MP to 32 um in fingers of 4 um; peak_range.sizing.search_space, tests/test_search.py::test_the_search_reaches_the_widths_and_lengths_the_issue_asks) and prints each device's I/I_spec and local kappa at the 1 kHz span; finger scaling held against ngspice (tests/test_fingers.py). Four row-3 attempts measured by the study at 15 corners all meet row 3; the best, row3_long_mn_short_mp, is the block, and signoff's dc bench measures its 2% input on the extracted block at 13.00 mV worst (ff_m20c, `signoff run` of 2026-12-24) | built; row 3 met |
| 16. The second-order section attenuated at every frequency | unit pairs with damping 1/2 and feedback 3/4 (Q 1.0, DC gain 1, peak 1.155); rails centred on one level | not built yet: the second-order section is a later release (signoff/pending, brief:later:second_order_section); its specification is locked (signoff/gmc_sos.limits.toml) | open, waits for the second-order section |
| 17. CI would rewrite the committed datasheet on every run | every generated file made into build/ and compared; only a developer's target rewrites a committed copy; the tree check | `make datasheet` writes build/datasheet/ (the page, each plot's PNG and the CSV of its points); `make datasheet-check` (peak_range.datasheet_check) holds its figures to the committed docs/datasheet.md to a relative 1e-4, the run's name and date lines left out, the plots by their points; `make datasheet-update` alone rewrites docs/. `make check-generated` compares data/ by value (peak_range.generated, a relative 1e-5, an absolute floor per column that can be zero). .ci/run fails, naming the files, when `git status --porcelain` is not empty. tests/test_datasheet.py::test_a_figure_2e_4_apart_fails_and_is_named, test_another_date_or_run_name_alone_passes, test_a_missing_datasheet_fails, test_a_plot_is_judged_by_its_points; tests/test_generated.py::test_a_cell_2e_5_apart_fails_and_is_named, test_a_cell_5e_6_apart_matches, test_a_missing_row_fails, test_an_extra_column_fails, test_an_unparsable_cell_fails | built |
| 18. Dropping candidates on any lost row empties the search | drop a candidate only when another beats it on every reachable row at every corner; an out-of-reach row never drops one | the sizing drops no candidate: it scores every one and writes the best. With the floor out of reach it picks by the rule of docs/design.md (every other binding row with the margin the tool's measured error needs, then the least worst floor) and falls back to the most rows met when none qualifies, saying so. tests/test_pick_rule.py::test_every_candidate_missing_the_out_of_reach_row_still_writes_the_best, test_with_none_qualifying_size_falls_back_to_rows_met_and_says_so, test_the_pick_is_the_least_worst_floor_of_those_that_qualify_in_both_orders, test_a_row_1e_9_short_of_its_margin_does_not_qualify_and_one_at_it_does, test_a_front_with_a_single_point. The search in arrays drops no candidate either. `size --fc 180 --c 1p` writes its best design and names the MiM whose C reaches 180 Hz at every corner at those sizes, and whether the top still reaches it: tests/test_sizing.py::test_a_floor_out_of_reach_still_writes_the_best_design_and_names_its_c, test_floor_c_takes_the_worst_corner_in_both_orders | built |
| 19. A ladder of poly resistors cannot supply the channels' spans | a follower a tap or a low-impedance rail a group; the tap error from the summed Isum at fs 85 C | not built yet: the filter bank with shared bias is a later release (signoff/pending, brief:later:filter_bank). `peak-range tune` prints each channel's Isum per corner (the input of that budget) | open, waits for the bank |
| 20. The 215 Hz floor was quoted from sizes that lose the top | quote the least floor that keeps tuning_top; the pick rule requires every other binding row | the block was re-picked under the rule: five candidates measured by signoff's benches on their extracted layouts (`make attempt-sims`, docs/attempts/pick_*); the block, pick_knee_mp16_x2 (well_knee, MN 0.42/20 um, MP 4/16 um x2), floors at 4073 Hz at fs_85c and meets every other binding row (signoff run of 2026-12-24), against 33.2 kHz for the block before. The pending row of tuning_floor quotes that figure beside the attempts' 220.7 Hz, which loses the top | built |

## Defects found by reading the code

Each defect has a test that fails on a copy of the tree with the defect put back (the change named).

| defect | test | the change it fails on |
|---|---|---|
| benches.run_ac's worst of three fc errors had no test | tests/test_bench_figures.py::test_the_worst_fc_error_is_the_largest_in_size_whatever_its_sign_or_order (-25% and +10% report 25, in both orders and signs) | `max` as `min`; `abs` dropped |
| sizing.score_of and study.measured_score counted a margin rounded to -0.0 as met | tests/test_sizing.py::test_a_margin_just_past_a_limit_is_a_miss_in_the_score (19999.99 Hz, 9.99999 mV, 100.00001 uV miss; each limit itself is met), tests/test_study.py::test_a_worst_figure_just_past_its_limit_is_a_miss_in_the_score | rows counted on rounded margins; `>=` as `>` |
| a spec row absent from report.json passed the datasheet unseen | tests/test_datasheet.py::test_a_missing_or_garbled_table_fails_and_writes_nothing (a copy of the report without tuning_top, and without dfdr_sine's stretch note) | the check removed |
| mc.samples let gaps and a wrong count through | tests/test_mc.py::test_a_gap_in_the_sample_numbers_fails, test_a_count_other_than_the_one_asked_fails, test_make_mc_passes_the_count_it_asks_signoff_for_to_the_summary | the gap check removed; `!=` as `>`; `make mc` asking 299 |
| attempt_sim.summary and datasheet.attempt_rows picked the worst corner with no test | tests/test_attempt_sim.py::test_the_summary_takes_the_least_of_a_min_row_and_the_greatest_of_a_max_row; tests/test_datasheet.py::test_each_attempts_worst_corner_is_picked_in_both_orders | min and max swapped |
| tune.bench_misses passed a corner where nothing was compared | tests/test_tune.py::test_a_corner_where_nothing_is_compared_is_a_miss, test_a_flag_disagreement_is_a_miss, test_a_span_difference_just_past_5_mv_is_a_miss, test_the_pick_at_each_corner_lies_above_that_corners_own_floor | nothing-compared check removed; flag check removed; limit 5.02 mV; one corner's floor used at every corner |
| benches.fc_from_response read a pole near the sweep's 1 mHz start silently high | tests/test_benches.py::test_a_pole_near_the_sweeps_start_fails (2, 10 and 14.5 mHz), test_a_pole_a_decade_or_more_above_the_start_reads_within_half_a_percent, test_a_rising_start_fails_too | the flatness check removed; its slope limit doubled or halved |
| attempt_sim bounded its runs by wall clock | tests/test_attempt_sim.py::test_no_step_is_bounded_by_a_clock, test_a_missing_or_extra_run_folder_fails, test_measure_stops_on_a_run_short_of_a_corner_or_a_verdict | a timeout put back; the run-folder count check removed |
| a span above 1.0 V stopped the benches | tests/test_bench_figures.py::test_a_floor_past_the_tables_is_a_note_and_fc_error_pct_names_it, test_two_points_past_the_tables_are_both_named, test_no_point_predicted_prints_no_fc_error_pct; tests/test_benches.py::test_spans_past_the_tables_print_their_figures_and_row_5_names_what_it_leaves_out | the note line removed; the tool asked at every span |
| the noise bench's test let a factor of 1.6 through | tests/test_benches.py::test_the_noise_bench_launches_once_and_prints_its_parts (within 10% of kT/(2 kappa C) over 1 Hz to 100 kHz plus the printed flicker part, the numbers in the test) | the noise scaled by sqrt(1.5) |
| scipy's IntegrationWarning in the table quadrature | an error in pytest's configuration; tests/test_distortion.py::test_a_table_of_six_digits_integrates_without_a_warning | the uniform input's break points dropped |
| import circles (benches with sine, distortion with ratios) | tests/test_bench_figures.py::test_the_sine_numbers_load_without_the_benches_and_neither_imports_the_other_in_a_function; tests/test_ratios.py::test_no_module_of_the_package_imports_itself_round_a_circle | an import put back inside a function |

## Statements corrected

| statement | correction |
|---|---|
| the pin table's VNW and VN ranges, 0 to 1.0 V; the Verilog-A view called the bank's | VNW from VP - 0.3 V, VN at VSUB (tests/test_datasheet.py::test_the_allowed_ranges_hold_vn_at_vsub_and_the_well_to_the_ties_forward_bias); the view and its check named as the schematic's |
