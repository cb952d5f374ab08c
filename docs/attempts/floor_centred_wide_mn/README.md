# Attempt floor_centred_wide_mn (row 1's floor)

Sizes: centred tie; MN nfet_01v8_lvt 4/20 um x 4 fingers; MP pfet_01v8_lvt
0.42/20 um x 1 finger; the block's MiM (22.215 um a side).

## Why it could close the floor

Another tie instead of another size. With the fixed well only MP's body is
reverse-biased; MN sets the floor at tt, ff and sf 85 C with no body bias.
The centred tie puts the rails about vdd/2, so at small spans both bodies are
reverse-biased by (1.0 V - span)/2: MN's current at 4 Ut falls there.

The narrow, long pair on this tie was checked first with
`peak-range size --candidate` (centred, MN 0.42/20, MP 0.42/20): 1336 Hz at
fs 85 C by prediction, six times the fixed-well pair's, because at fs 85 C MP
sits at 4 Ut and keeps only half the reverse bias it has with the fixed well.
So it was not chosen. MP stays narrow and long (0.42/20 um), and MN is made
strong (4 um x 4 fingers at 20 um) so that at fs 85 C the span stays small
and MP's body keeps as much reverse bias as the tie gives. This is the centred
tie's best predicted floor in the search: 559 Hz worst (sf 85 C), 0.45 decades
over the limit. By prediction it does not close the floor either; it is
measured to put the other tie on signoff's figures.

## What it costs

The top: 10.1 kHz at ss -20 C by prediction (0.31 decades under). Row 3 (2%
input 2.7 to 5.4 mV by prediction: MN's kappa 0.82 to 0.84 against MP's 0.45 to 0.56)
and row 4 (34.2 dB at fs -20 C) are lost. Area 2513.2 um2, of the
specification's 3000 um2. MN's four 4/20 um fingers hold 320 um2 of gate,
about 1.3 pF by the characterisation's cgg at Vgs 0.3 V, more than the MiM.

## How it was made and measured

candidate.json is written by hand from the search's table. design.json and
size_output.txt are the sizing's:

    python3 -m peak_range.cli size --candidate docs/attempts/floor_centred_wide_mn/candidate.json --out docs/attempts/floor_centred_wide_mn/design.json --process-data build/process_data > docs/attempts/floor_centred_wide_mn/size_output.txt

signoff's ac bench measured it at the 15 corners on its extracted layout:

    python3 -m peak_range.attempt_sim docs/attempts/floor_centred_wide_mn

(a scratch copy in build/attempt_sim/floor_centred_wide_mn with this
design.json and the schematic redrawn with its sizes, `make netlist layout
check-layout`, then `signoff sim signoff/gmc_integrator.toml ac --samples 0`).
signoff_sim_ac.txt is that command's output; measured_ac.csv holds each
corner's figures. LVS in the run: "Circuits match uniquely".

## Result

The floor is missed at 4 of 15 corners: worst 729.2 Hz at sf 85 C (fs 85 C
640.3, ff 85 C 326.8, tt 85 C 221.2 Hz). The top is missed at ss and sf
-20 C, worst 10493 Hz at ss -20 C. Row 5 is missed too: the tool reads fc
12 to 29% low (worst 28.9% at ff 85 C, at the floor span), a listed miss of
this attempt. The likely cause is MN's gate capacitance, which the tool takes
from one operating point (Vgs 0.3 V) while in deep weak inversion it is
smaller; not pursued, since the attempt misses the floor by more than the
error. This attempt does not close the floor.

| corner | fc_top_hz signoff / tool | fc_floor_hz signoff / tool | floor_span_v | fc_error_pct |
|---|---|---|---|---|
| tt_m20c | 3.149e+04 / 3.032e+04 | 0.1914 / 0.1526 | 0.294 | 21.2 |
| tt_27c | 5.953e+04 / 5.523e+04 | 8.49 / 6.505 | 0.313 | 24.7 |
| tt_85c | 9.514e+04 / 8.505e+04 | 221.2 / 177.4 missed | 0.347 | 26.0 |
| ss_m20c | 1.049e+04 / 1.013e+04 missed | 0.1097 / 0.09147 | 0.372 | 18.0 |
| ss_27c | 2.706e+04 / 2.522e+04 | 5.347 / 4.272 | 0.395 | 21.3 |
| ss_85c | 5.262e+04 / 4.752e+04 | 152.9 / 128.1 | 0.432 | 23.2 |
| ff_m20c | 7.03e+04 / 6.723e+04 | 0.3398 / 0.2556 | 0.218 | 25.4 |
| ff_27c | 1.094e+05 / 1.003e+05 | 13.72 / 10 | 0.234 | 28.4 |
| ff_85c | 1.537e+05 / 1.345e+05 | 326.8 / 248.3 missed | 0.266 | 28.9 |
| sf_m20c | 1.08e+04 / 9874 missed | 1.094 / 0.8315 | 0.482 | 24.8 |
| sf_27c | 3.013e+04 / 2.645e+04 | 36.44 / 27.11 | 0.503 | 25.7 |
| sf_85c | 6.108e+04 / 5.26e+04 | 729.2 / 559.2 missed | 0.541 | 25.2 |
| fs_m20c | 6.43e+04 / 6.606e+04 | 0.665 / 0.5395 | 0.237 | 18.5 |
| fs_27c | 9.658e+04 / 9.383e+04 | 32.42 / 25.03 | 0.278 | 21.8 |
| fs_85c | 1.33e+05 / 1.224e+05 | 640.3 / 479.2 missed | 0.317 | 22.5 |

Tool: the sizing's prediction (design.json).
