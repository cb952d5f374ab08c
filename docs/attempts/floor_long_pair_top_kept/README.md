# Attempt floor_long_pair_top_kept (row 1's floor)

Sizes: fixed_well tie; MN nfet_01v8_lvt 2/16 um x 1 finger; MP pfet_01v8_lvt
2/20 um x 1 finger; the block's MiM (22.215 um a side).

## Why it could close the floor

At 85 C the floor is the current at 4 Ut of headroom: the device that sits at
4 Ut (MP at fs 85 C, MN at tt, ff and sf 85 C) carries it, and fc follows
it. The block's MP (4 um x 2 at 4 um) is strong, so at fs 85 C the span grows
to 0.578 V and the floor to 33.2 kHz. Long devices (16 and 20 um) carry less
current at 4 Ut, and with the fixed well MP's body is reverse-biased by 1.0 V
minus the span, so a small floor span weakens MP further. Of the sizing's 10206
candidates (build/search/all.csv), this pair has the best predicted floor
among those that keep the top of the band: 2 um widths still carry enough
current at 1.0 V for 20 kHz at ss -20 C.

By prediction it does not close the floor: 622 Hz worst (sf 85 C), 0.49
decades over the limit. It is measured because signoff's figures judge the
row, and as the best floor that the top allows.

## What it costs

The top keeps only 0.04 decades by prediction (22.1 kHz at ss -20 C). Row 3
is lost: the 2% input falls to 4.4 mV at the -20 C corners by prediction (the
block has 12.9 mV in the study), because the long MP's kappa falls to 0.54 to
0.55 there against MN's 0.77.
Row 4 misses by prediction (36.2 dB at ff -20 C). Area 1111.1 um2.

## How it was made and measured

candidate.json is written by hand from the search's table. design.json and
size_output.txt are the sizing's:

    python3 -m peak_range.cli size --candidate docs/attempts/floor_long_pair_top_kept/candidate.json --out docs/attempts/floor_long_pair_top_kept/design.json --process-data build/process_data > docs/attempts/floor_long_pair_top_kept/size_output.txt

signoff's ac bench measured it at the 15 corners on its extracted layout:

    python3 -m peak_range.attempt_sim docs/attempts/floor_long_pair_top_kept

(a scratch copy in build/attempt_sim/floor_long_pair_top_kept with this
design.json and the schematic redrawn with its sizes, `make netlist layout
check-layout`, then `signoff sim signoff/gmc_integrator.toml ac --samples 0`).
signoff_sim_ac.txt is that command's output; measured_ac.csv holds each
corner's figures. LVS in the run: "Circuits match uniquely".

## Result

The floor is missed at 4 of 15 corners: worst 626.3 Hz at sf 85 C (tt 85 C
315.4, ff 85 C 583.3, fs 85 C 516.5 Hz). The top is met at every corner,
worst 21186 Hz at ss -20 C. Row 5's fc error is 8.5% worst (fs -20 C). This
attempt does not close the floor.

| corner | fc_top_hz signoff / tool | fc_floor_hz signoff / tool | floor_span_v | fc_error_pct |
|---|---|---|---|---|
| tt_m20c | 6.712e+04 / 7.101e+04 | 0.7774 / 0.7823 | 0.358 | 5.8 |
| tt_27c | 1.491e+05 / 1.585e+05 | 19.91 / 19.83 | 0.357 | 6.3 |
| tt_85c | 2.525e+05 / 2.682e+05 | 315.4 / 309.3 missed | 0.357 | 6.2 |
| ss_m20c | 2.119e+04 / 2.215e+04 | 0.3313 / 0.3348 | 0.412 | 4.5 |
| ss_27c | 6.576e+04 / 6.895e+04 | 9.568 / 9.596 | 0.410 | 4.8 |
| ss_85c | 1.455e+05 / 1.53e+05 | 170.7 / 169.4 | 0.410 | 5.2 |
| ff_m20c | 1.672e+05 / 1.801e+05 | 1.83 / 1.829 | 0.304 | 7.7 |
| ff_27c | 2.781e+05 / 3.002e+05 | 41.46 / 40.85 | 0.303 | 8.0 |
| ff_85c | 3.907e+05 / 4.131e+05 | 583.3 / 557.9 missed | 0.306 | 5.7 |
| sf_m20c | 2.177e+04 / 2.259e+04 | 2.17 / 2.172 | 0.501 | 3.7 |
| sf_27c | 7.009e+04 / 7.291e+04 | 46.71 / 46.5 | 0.499 | 4.0 |
| sf_85c | 1.603e+05 / 1.681e+05 | 626.3 / 621.7 missed | 0.499 | 4.9 |
| fs_m20c | 1.57e+05 / 1.704e+05 | 0.2787 / 0.2807 | 0.210 | 8.5 |
| fs_27c | 2.523e+05 / 2.712e+05 | 8.525 / 8.372 | 0.210 | 7.5 |
| fs_85c | 3.478e+05 / 3.629e+05 | 516.5 / 492 missed | 0.294 | 4.6 |

Tool: the sizing's prediction (design.json). Sizes and figures of all three
floor attempts are in their folders: floor_long_pair_top_kept,
floor_narrowest_pair, floor_centred_wide_mn.
