# Attempt floor_narrowest_pair (row 1's floor)

Sizes: fixed_well tie; MN nfet_01v8_lvt 0.42/12 um x 1 finger; MP
pfet_01v8_lvt 0.42/20 um x 1 finger; the block's MiM (22.215 um a side).

## Why it could close the floor

The floor at 85 C is the current of the device at 4 Ut of headroom. The
narrowest width (0.42 um, the models' floor) and MP at the longest
characterised length (20 um) give the least current there. MN's length sets
the balance. By the tool, at fs 85 C MP sits at 4 Ut and MN at 6.5 Ut, so a
stronger MN would shrink the span and reverse-bias MP more (the fixed well is
at 1.0 V); at tt, ff and sf 85 C MN sits at 4 Ut, and a stronger MN raises
the floor there. MN at 12 um is the search's best balance: this is the best predicted floor of
all 10206 candidates, 226 Hz at fs 85 C, 0.05 decades (13%) over the limit.
The sizing's floor errors at 85 C run from -26% to +9% in the study
(docs/study.md), so signoff's figure could fall under 200 Hz.

## What it costs

The top of the band: 4.07 kHz at ss -20 C by prediction, 0.69 decades under
the specification's 20 kHz, and missed at five cold or slow corners. Row 3
(the 2% input falls to 4.1 mV at -20 C by prediction) and row 4 (34.4 dB at
ff -20 C) are lost too. Area 1111.1 um2. It could not become the block: it does not keep
the rows the block meets.

## How it was made and measured

candidate.json is written by hand from the search's table. design.json and
size_output.txt are the sizing's:

    python3 -m peak_range.cli size --candidate docs/attempts/floor_narrowest_pair/candidate.json --out docs/attempts/floor_narrowest_pair/design.json --process-data build/process_data > docs/attempts/floor_narrowest_pair/size_output.txt

signoff's ac bench measured it at the 15 corners on its extracted layout:

    python3 -m peak_range.attempt_sim docs/attempts/floor_narrowest_pair

(a scratch copy in build/attempt_sim/floor_narrowest_pair with this
design.json and the schematic redrawn with its sizes, `make netlist layout
check-layout`, then `signoff sim signoff/gmc_integrator.toml ac --samples 0`).
signoff_sim_ac.txt is that command's output; measured_ac.csv holds each
corner's figures. LVS in the run: "Circuits match uniquely".

## Result

The floor is met at 14 of 15 corners and missed at fs 85 C: 220.7 Hz, 10%
over the limit (ff 85 C 168.4 Hz, sf 85 C 166.3 Hz). This is the best floor of
the three attempts on signoff's figures, and it does not close the row. The
top is missed at 5 of 15 corners, worst 3861 Hz at ss -20 C. Row 5's fc error
is 7.2% worst (sf -20 C).

| corner | fc_top_hz signoff / tool | fc_floor_hz signoff / tool | floor_span_v | fc_error_pct |
|---|---|---|---|---|
| tt_m20c | 1.648e+04 / 1.747e+04 missed | 0.1913 / 0.2013 | 0.354 | 6.0 |
| tt_27c | 3.662e+04 / 3.898e+04 | 4.729 / 4.964 | 0.352 | 6.4 |
| tt_85c | 6.292e+04 / 6.687e+04 | 73.33 / 76.53 | 0.351 | 6.3 |
| ss_m20c | 3861 / 4070 missed | 0.06023 / 0.06269 | 0.412 | 6.1 |
| ss_27c | 1.232e+04 / 1.296e+04 missed | 1.737 / 1.816 | 0.412 | 5.2 |
| ss_85c | 2.86e+04 / 3.016e+04 | 31.39 / 32.66 | 0.415 | 5.5 |
| ff_m20c | 4.988e+04 / 5.348e+04 | 0.5944 / 0.6282 | 0.296 | 7.2 |
| ff_27c | 8.158e+04 / 8.738e+04 | 12.6 / 13.27 | 0.292 | 7.1 |
| ff_85c | 1.144e+05 / 1.214e+05 | 168.4 / 175.7 | 0.290 | 6.1 |
| sf_m20c | 4920 / 5261 missed | 0.6488 / 0.6844 | 0.513 | 7.2 |
| sf_27c | 1.629e+04 / 1.718e+04 missed | 13.05 / 13.7 | 0.510 | 5.5 |
| sf_85c | 3.843e+04 / 4.064e+04 | 166.3 / 174.4 | 0.509 | 5.7 |
| fs_m20c | 3.991e+04 / 4.266e+04 | 0.05637 / 0.05882 | 0.189 | 6.9 |
| fs_27c | 6.372e+04 / 6.827e+04 | 3.951 / 4.128 | 0.234 | 7.1 |
| fs_85c | 8.85e+04 / 9.384e+04 | 220.7 / 225.7 missed | 0.326 | 6.0 |

Tool: the sizing's prediction (design.json).
