# Design-review findings and what covers each

The findings are those of *Design review of the plan* (round 1, findings 1
to 10; round 2, findings 11 to 15, cited by number). A second review's cases, filed as an issue, are
in doc/design_review.rst. "Not built yet" names the part of the plan
(architecture, section 13, order of work) that will build the cover, and the
issue where one is filed.

| finding | what it asks | covered by | state |
|---|---|---|---|
| 1. Row 1 out of reach with source-tied bodies | bodies on their own ports; the tie a sizing variable; attempts recorded | the schematic and the layout carry VNW and VSUB as ports (signoff's lvs matches IN OUT VP VN VNW VSUB); the sizing searches the tie; the body-tie study (`make study-runs`, docs/study.md, docs/attempts/tie_*): three attempts measured by ngspice at 15 corners; the source tie floors at 83.6 kHz at fs 85 C, the fixed well at 1308 Hz, and the fixed well wins (docs/design.md) | built; the floor stays out of reach (docs/design.md) |
| 2. The span search had no defined result at its bottom end | fc_top and fc_floor read apart; a miss is a printed figure | the ac bench (benches/ac.sp, benches/search.inc, peak_range.benches): fc_top at 1.0 V; the floor by bisection on headroom (40 steps) over [1 mV, 1.8 V], read at 1.8 V with a note where no span gives 4 Ut; the 1 kHz span from the floor up, the floor span with a note where the floor is above 1 kHz, 1.8 V with a note where 1 kHz is not reached. tests/test_benches.py runs each case on a hand-made circuit (test_the_searches_find_the_hand_spans, test_a_floor_past_1_8_v_is_read_there_with_a_note, test_a_floor_above_1_khz_reads_rows_2_to_5_at_the_floor, test_1_khz_not_reached_by_1_8_v_is_read_there_with_a_note) | built (issue 12) |
| 3. One exponential fit per device fails its own 5% gate | device tables; fits in the saturated weak-inversion window only | peak_range.characterise: 5400 fits (15 corners, 72 geometries, 5 drain and body conditions) each in its saturated window (Vds >= 4 Ut, slope within 5% of its median, trimmed until the fit holds 5% in current); worst residual 5.00% (data/kappa_i0.csv, `make characterise`); a fit past 5% is an error (tests/test_characterise.py). The sizing reads the simulated tables, not the fits; the pair check against ngspice misses at 0.25 and 1.0 V (docs/misses.md) | built; two listed misses |
| 4. Unequal kappas spend rows 3 and 4 | margins from the unequal-kappa law | tests/test_laws.py::test_unequal_kappas_give_the_hand_derived_second_order_term and test_equal_kappas_give_no_second_order_term; tests/test_dr_kinds.py::test_the_even_order_term_of_unequal_kappas_costs_range; the sizing states rows 3 and 4 from the unequal-kappa law with local kappas; the block equalises the kappas (MN 0.42/20, MP 4/4 x2) and signoff's dc bench measures row 3 at 13.00 mV worst and the sine bench row 4 at 44.86 dB worst, both at ff_m20c, on the extracted block (`signoff run`, 2026-12-24) | built; rows 3 and 4 met |
| 5. Flicker noise breaks the noise prediction | a flicker term fitted per corner | data/flicker.csv: a .noise run of one diode-connected device per kind and L at 0.1 nA, every corner, fitted to white + flicker/f^slope (tests/test_characterise.py holds the fit on a hand-made spectrum); the sizing prints the shot and flicker noise apart. The noise bench (step 4) is not built yet | term built; row 5 open |
| 6. The tenth-width nfet fault crashes instead of failing row 5 | MN sized for the specification alone; the lvs entry catches | design/gmc_integrator.json gives MN one 0.42 um finger, the study's winner (issue 10; not widened for the fault); the fault tests/faults/nfet_tenth_width.patch draws its diffusion at a tenth of that and its [[fault]] entry fails signoff's lvs (`signoff run --only faults`, 2026-12-24: caught). Its row-5 entry cannot simulate (a tenth of 0.42 um is under the kit's 0.42 um bin) and comes with the row-5 bench as a listed miss | lvs entry built |
| 7. A launch per search step takes CI past its bound | one launch a bench run; a test counts launches | every search of the ac, noise, dc and sine benches runs inside one ngspice launch (.control loops); tests/test_benches.py::test_the_ac_bench_launches_once_and_agrees_with_the_study and test_the_noise_bench_launches_once_and_prints_its_parts count one launch; each bench prints cpu_s (about 2 CPU-s a run). A whole `signoff run` with 15 corners, 30 samples and the faults took 75 s on 8 cores (2026-12-24) | built (issue 12) |
| 8. The kit's fs section is not what its header says | the characterisation table prints which way each corner moves each device | data/threshold_moves.csv; tests/test_characterise.py::test_threshold_moves_name_the_sense_of_each_corner (fs: pfet faster by 160 mV, nfet slower by 25 mV; sf the reverse) | built |
| 9. The bias point drifts across corners | headroom checked at every corner inside fc_floor_hz | the sizing and the study read the floor at every corner as the first span with 4 Ut of headroom on each device (peak_range.sizing.evaluate, peak_range.study.measure_corner; floor spans 0.21 to 0.45 V for the block, docs/study.md); the ac bench reads the floor at every corner as the first span with 4 Ut on each device, on the extracted netlist (`signoff run`: floor spans 0.19 to 0.58 V) | built |
| 10. The tool's fc left out the leakage conductance | g_out as the slope of the full law | tests/test_laws.py::test_g_out_matches_a_central_difference (the analytic slope of the full law, body terms and (1 - exp(-Vds/Ut)) in it, against a finite difference), test_g_out_of_equal_saturated_source_tied_pair_is_kappa_isum_over_ut, test_g_out_at_a_span_of_2_ut_shows_the_linear_region_term (hand factor 1 + 1/(kappa (e - 1))); the sizing's fc_top at tt 27 C against ngspice within 10% (tests/test_sizing.py::test_fc_top_against_a_second_simulation: 153595 against 153482 Hz on the combined set); row 5 on the extracted block: fc_error_pct at most 9.0% (fs_m20c), noise.error_db at most 0.73 dB (fs_85c), `signoff run` of 2026-12-24. Making it pass needed the junctions of each finger in the characterisation (ad, as, pd, ps as Magic extracts them): without them the kit's default junctions moved the floor at ss -20 C and the floor error read 86% | built |
| 11. The tool's process data came from another model set than signoff's | one model set: the combined library's section as signoff loads it | peak_range.spice.write_models writes the process's section of libs.tech/combined/sky130.lib.spice with the sections it calls written out and the specification's passive corner swapped in (`_mm` for mismatch); the characterisation, the study and the pair check load it; the MiM's constants come from the kit's parameters_cap_*.spice (spice.mim_constants). tests/test_spice.py: the written section against ngspice's own `.lib` call (each lvt device at three bias points to 0.1%, tt 27 C and fs 85 C) and the MiM at ss (high) and ff (low) against the expression. No reduced include is kept | built (issue 9) |
| 12. ngspice's default gmin sets the cold floor | gmin 1e-16 S in every deck; AC reference at 1 mHz | `.option gmin=1e-16` in the characterisation template, the study's and the pair check's decks; `[spice] options = "gmin=1e-16"` in signoff/gmc_integrator.toml; the study's AC runs from 1 mHz. tests/test_gmin.py (one launch): the fixed-well floor at tt -20 C within 1% between gmin 1e-16 and 1e-18 S, and V(OUT) moving with the span | built (issues 9 and 12: the benches' decks take gmin from signoff's header) |
| 13. The tenth-width nfet's row-5 entry can only crash | the row-5 entry written all the same, a listed miss while MN has fewer than ten fingers | the [[fault]] nfet_tenth_width_fc (fails = "spec:fc_prediction") is written; its copy cannot simulate (a tenth of 0.42 um), signoff counts no catch, and it stands on signoff/pending as gmc_integrator:faults:nfet_tenth_width_fc with that reason; the lvs entry catches the fault. mim_half_area (fails = "spec:fc_prediction") is caught (`signoff run`, 2026-12-24) | built; one listed miss |
| 14. The sine bench's distortion formula read 141% | G X_in, DC as X_0/N, `linearize` before `wrdata`, a synthetic test | peak_range.sine.distortion_of compares the output with G X_in, takes DC as X_0/N less its value at A = 0 and every other harmonic as 2|X_k|/N; benches/sine.sp linearizes onto 1024 points a period before wrdata. tests/test_sine.py: a known 2% third harmonic, a DC shift, a 90-degree fundamental (reads 0; against G A it would read 141%), a waveform one sample short (fails), and a hand-made circuit through ngspice; at tt_27c the sine bench's 14.871 mV agrees with the dc bench's 14.872 mV (tests/test_benches.py::test_static_and_dynamic_2pct_inputs_agree_at_tt_27c) | built (issue 13) |
| 15. Row 3 was named out of reach on a search too narrow | the search covers fingers, MP of 32 um and more, L to 20 um; attempts measured | the sizing searches 10206 candidates (three ties; Ln, Lp 0.35 to 20 um; MN to 16 um and MP to 32 um in fingers of 4 um; peak_range.sizing.search_space, tests/test_search.py::test_the_search_reaches_the_widths_and_lengths_the_issue_asks) and prints each device's I/I_spec and local kappa at the 1 kHz span (test_local_kappa_against_the_tables_own_finite_difference, test_specific_current_of_an_ekv_table_by_hand); finger scaling held against ngspice (tests/test_fingers.py). Four row-3 attempts measured by the study at 15 corners (docs/attempts/row3_equal_inversion, row3_long_mn_short_mp, row3_wide_mp, row3_centred): all meet row 3, best worst figure 12.94 mV (row3_long_mn_short_mp, now the block); the sizing's own winner (docs/attempts/sizing_default) measures 9.71 mV | built (issue 10); row 3 met by the study's measurement, signoff's dc bench not written yet |
