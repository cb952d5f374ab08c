# gmc_integrator: the design and why

The block is the attempt `pick_knee_mp16_x2`, as the sizing tool wrote it
(design/gmc_integrator.json, copied from
docs/attempts/pick_knee_mp16_x2/design.json). The layout reads that record
and the xschem schematic is drawn with the same sizes. It was picked for the
least hot floor among the designs whose measured figures keep every other
binding row (below), and signoff's own benches measured it and four other
candidates on their extracted layouts at the 15 corners. Every figure here is
on the kit's combined library with gmin 1e-16 S, as signoff loads it.

| device | size | reason |
|---|---|---|
| MN, nfet_01v8_lvt | one finger, W 0.42 um, L 20 um | the least current an nfet of the kit's bins carries at 4 Ut of headroom, so MN does not set the hot floor at the ff and sf corners; its local kappa (0.68 to 0.70 at -20 C) is near MP's |
| MP, pfet_01v8_lvt | two fingers, W 4 um each (8 um), L 16 um | long, so that it leaks little at fs 85 C, where MP at 4 Ut sets the floor; wide enough that its kappa at the cold corners stays near MN's and the 2% input keeps 10 mV |
| CI, cap_mim_m3_1 | 22.215 x 22.215 um | 1.0004 pF at tt by the combined library's expression, 2 fF/um2 (W + 0.15 um)^2, which tests/test_spice.py holds against ngspice |
| body tie | `well_knee` | VNW at 1.0 V up to a span of 0.55 V, then falling linearly to 0.7 V at the span of 1.0 V (peak_range.laws.knee_well_v) |

**The well knee.** Every floor span of the block lies below 0.55 V (0.22 to
0.48 V, signoff run of 2026-12-24), so at the floor the well sits at 1.0 V and
reverse-biases MP by 1.0 V minus the span, as the fixed well does. Above the
knee the well falls, and at the span of 1.0 V it forward-biases MP's source
junction by 0.3 V, which lowers MP's threshold and raises the cold top about
2.4 times (pick_fixed_long_mp against pick_knee_long_mp below: 15.7 kHz
against 35.9 kHz at ss_m20c). Forward bias past 0.3 V is not used: the well's
junction current and the parasitic pnp grow exponentially with it, most at 85
C. The ac bench prints the well's current beside Isum at each point: at the
top span it is 0.58 nA at 85 C against an Isum of 0.22 to 0.37 uA, and 23 fA at
-20 C. In a bank the knee needs a well rail that follows the span, a second
ladder tap a channel.

**Fingers.** A device of F fingers is drawn in the schematic as W of one
finger, nf = 1, mult = F. The layout draws F poly fingers over one diffusion,
and Magic extracts F devices of one finger each; LVS merges them. The kit's
own nf form (W total, nf = F) would not simulate the same: its delvto reads
the total W, which moves the threshold by up to 35 mV at fs and the current
by up to 48% (tests/test_fingers.py, listed in docs/misses.md). The sizing
models F fingers as F characterised fingers, which ngspice holds within
0.004% for the mult and the separate-device forms.

## The pick rule with a row out of reach

Row 1's floor is out of reach (the locked row's `out_of_reach`; below). The
block then meets every other binding row at every corner, and among the
designs that do, it has the least worst floor. By prediction, in `peak-range
size`, a candidate qualifies when each binding row keeps at least the margin
that the tool's measured error for that figure needs
(peak_range.sizing.NEEDED_MARGINS):

| row | margin needed | from |
|---|---|---|
| tuning_top | 10% | the tool's worst fc error on the extracted block before, 9.03% (fc_prediction) |
| linear_input | 9% | the tool has read the 2% input up to 9% high at the cold corners (docs/study.md) |
| dldr_sine | 1.48 dB | the 2% input's 9% (0.75 dB) plus the noise error, 0.73 dB |
| noise_1khz | 0.73 dB | the noise error on the extracted block before (noise_prediction) |
| area | none | the sizing draws the layout that signoff measures |

Among those the sizing picks the least worst floor, and an out-of-reach row
never drops a candidate, so the search always writes a design. It prints the
front: the candidates that meet every binding row but row 3's margin, worst
floor against the least 2% input, with no candidate better on both.

The search of 2026-12-24 (`make size` with the four ties, 13608 candidates,
docs/attempts/sizing_default, 21.6 minutes on 6 cores) picks well_knee, MN
0.42/20 um, MP 4/20 um x4, with a predicted floor of 4396 Hz and a 2% input of
10.99 mV (docs/attempts/sizing_default/front.csv has the front). The front
runs from 3422 Hz at 10.15 mV (a fixed-well design with a short MN) to 17.6
kHz at 12.35 mV: the floor and row 3 trade, because a pfet strong enough to
keep MP's kappa near MN's at -20 C leaks at fs 85 C.

## The measured candidates

Five candidates from the front and beside it were measured by signoff's own
benches on their extracted layouts (`make attempt-sims`, run of 2026-12-24:
the ac and dc benches at the 15 corners, the noise bench at tt_27c; each
folder holds the record, the sizing's output, the benches' output and the
figures at every corner). Each is well_knee or fixed_well with MN 0.42/20 um
x1 and the MiM of 22.215 um:

| attempt | tie, MP | predicted floor, 2% input | fc_top_hz (min 20000) | fc_floor_hz (max 200) | fc_error_pct (max 20) | a2pct_mv (min 10) | noise uV (max 100) | noise error dB (max 1.5) |
|---|---|---|---|---|---|---|---|---|
| pick_knee_mp20_x2 | knee, 4/20 x2 | 2535 Hz, 9.29 mV | 32124 (ss_m20c) | 2965 (fs_85c) | 16.7 (ff_27c) | **9.45** (fs_m20c) | 49.9 | 0.43 |
| pick_knee_mp16_x2 (the block) | knee, 4/16 x2 | 3590 Hz, 9.95 mV | 37552 (ss_m20c) | **4073** (fs_85c) | 15.0 (ff_27c) | 10.33 (fs_m20c) | 51.0 | 0.46 |
| pick_knee_long_mp (the sizing's pick) | knee, 4/20 x4 | 4396 Hz, 10.99 mV | 35943 (ss_m20c) | 5748 (fs_85c) | **23.6** (fs_85c) | 11.87 (fs_m20c) | 45.3 | 0.56 |
| pick_knee_mp16 | knee, 4/16 x4 | 6472 Hz, 11.51 mV | 43063 (ss_m20c) | 8128 (fs_85c) | **20.4** (fs_85c) | 12.54 (fs_m20c) | 47.0 | 0.59 |
| pick_fixed_long_mp | fixed well, 4/20 x4 | 4396 Hz, 11.11 mV | **15698** (ss_m20c) | 5748 (fs_85c) | **23.6** (fs_85c) | 12.00 (fs_m20c) | 45.4 | 0.58 |

Figures in bold miss their row. Each attempt's README.md gives the reason it
was measured.

**The block is the measured best under the rule.** Of the five, only
pick_knee_mp16_x2 meets every binding row on signoff's figures, and its floor
is the least of those that do: 4073 Hz at fs_85c, against 33.2 kHz for the
block before. The sizing's own pick, pick_knee_long_mp, misses row 5: the
tool reads the hot floor of a wide, long pfet 24% low at fs_85c (the leakage
that sets it is not in the tables' drain factor, taken at one Vgs), and the
same holds for pick_knee_mp16. pick_knee_mp16_x2 qualifies on the
measurement although its predicted 2% input (9.95 mV) lies under the limit:
the tool reads this family of a long MN and a shorter MP 4% low at fs -20 C,
on the safe side. One step further along the front, pick_knee_mp20_x2, lowers
the floor to 2965 Hz but loses row 3 (9.45 mV at fs_m20c). So no measured
candidate beats the block under the rule, and the front's lower end is bound
by row 3.

## signoff's figures on the extracted block

`signoff run signoff/gmc_integrator.toml` (run of 2026-12-24, SIGNOFF OPEN)
measures every binding row at the 15 corners on the extracted netlist with
the project's four benches. Worst figure and corner:

| row | limit | worst | corner | met |
|---|---|---|---|---|
| 1, top (fc at 1.0 V) | at least 20 kHz | 37.55 kHz | ss_m20c | met |
| 1, floor | at most 200 Hz | 4073.2 Hz | fs_85c | missed (out of reach, below) |
| 2, noise at 1 kHz | at most 100 uV rms | 51.00 uV | tt_27c | met |
| 3, 2% sine input (dc bench) | at least 10 mV | 10.33 mV | fs_m20c | met |
| 4, DLDR sine | at least 38 dB | 43.74 dB | ff_m20c | met |
| 5, fc error | at most 20% | 14.96% | ff_27c | met |
| 5, noise error | at most 1.5 dB | 1.12 dB | ff_85c | met |
| 6, area | at most 3000 um2 | 1394.5 um2 | | met |
| stretch, floor 20 Hz | at most 20 Hz | 4073.2 Hz | fs_85c | missed |
| stretch, DFDR sine | at least 40 dB | 39.38 dB | ff_m20c | missed |
| stretch, fc mismatch | sigma/mean at most 0.1 | 0.0290 (30 samples) | tt_27c | met |

The floor misses at ff_85c (612.6 Hz) and fs_85c; every other corner is at or
under 92.5 Hz (sf_85c). The tool's fc reads 8 to 15% high at the span of 1.0 V
under the knee, where MP's forward-biased body lies between the tables' Vsb
points of -0.2 and -0.4 V; that is the row-5 figure at most corners.

## The block before: row 3 first

This section describes the block before the well knee, row3_long_mn_short_mp
(fixed_well, MN 0.42/20 um, MP 4/4 um x2). The four-tie search has since
rewritten docs/attempts/sizing_default, so the sizing_default row below is the
earlier search's pick as the study measured it then; docs/study.md now holds
the new pick's measurement.

Issue 10 widened the sizing's search to fingers (MN to 16 um, MP to 32 um in
fingers of 4 um), every characterised length from 0.35 to 20 um, and the three
ties: 10206 candidates, each predicted at the 15 corners (`peak-range size`,
docs/attempts/sizing_default, run again after issue 12 put each finger's
junctions in the characterisation; it chose the same design). Before, no
searched size met row 3; now 613 candidates meet it by prediction along with
rows 1's top, 4 and 6. No candidate meets row 1's floor: the best predicted
floor among all 10206 is 226 Hz (fixed_well, MN 0.42/12 um, MP 0.42/20 um,
which misses the top by 0.69 decades), 621 Hz among those that meet the top,
and 3.4 kHz or higher among those that also meet row 3.

The sizing's own pick (`sizing_default`: fixed_well, MN 1/0.35 um, MP
4/16 um x 4) meets row 3 by prediction by only 0.13 dB (10.15 mV at fs
-20 C). The study measures 9.71 mV there: the tool reads the 2% input up to
9% high at the cold corners (docs/misses.md). So four attempts were chosen by
analysis from the search's table for more margin on row 3, each for a reason
of its own (each attempt's README.md), and measured:

| attempt | tie | MN | MP | fc_top_hz (min 20000) | fc_floor_hz (max 200) | a2pct_mv (min 10) |
|---|---|---|---|---|---|---|
| sizing_default | fixed_well | 1/0.35 x1 | 4/16 x4 | 60620 (ss -20 C) met | 4634 (fs 85 C) missed | 9.71 (fs -20 C) missed |
| row3_equal_inversion | fixed_well | 2/0.5 x1 | 4/0.5 x2 | 1.71e6 (ss -20 C) met | 1.454e6 (fs 85 C) missed | 11.90 (ss -20 C) met |
| row3_long_mn_short_mp | fixed_well | 0.42/20 x1 | 4/4 x2 | 42480 (ss -20 C) met | 35030 (fs 85 C) missed | 12.94 (ff -20 C) met |
| row3_wide_mp | fixed_well | 0.42/20 x1 | 4/8 x8 | 38230 (ss -20 C) met | 47230 (fs 85 C) missed | 11.66 (fs 85 C) met |
| row3_centred | centred | 0.42/20 x1 | 4/8 x4 | 32620 (ss -20 C) met | 70560 (fs 85 C) missed | 12.25 (fs 85 C) met |
| tie_fixed_well (the block before) | fixed_well | 1/8 x1 | 2/8 x1 | 36490 (ss -20 C) met | 1875 (fs 85 C) missed | 5.93 (fs -20 C) missed |
| tie_source | source | 0.42/8 x1 | 2/4 x1 | 36970 (ss -20 C) met | 75730 (fs 85 C) missed | 7.19 (fs -20 C) missed |
| tie_centred | centred | 2/1 x1 | 2/4 x1 | 140400 (ss -20 C) met | 25100 (fs 85 C) missed | 5.44 (fs -20 C) missed |

Sizes are finger W/L in um times fingers. Every corner of every attempt,
measured beside predicted with the tool's error, is in docs/study.md.

**The block before was the attempt that met the most rows, then had the largest
least margin.** Four attempts meet two of the study's three rows (the top and
row 3); of them, row3_long_mn_short_mp misses the floor by least (35.0 kHz
against 47.2 kHz, 70.6 kHz and 1.45 MHz) and has the largest 2% input
(12.94 mV). By prediction it also meets row 4 (DLDR 44.5 dB or more, worst at
the -20 C corners) and row 6, and its fc_top keeps 2.1 times the
specification's 20 kHz at ss -20 C.

**What the inversion level shows.** The design review (round 2, finding 15)
expected MP to run nearer moderate inversion than MN at the cold corners. The
sizing's printed inversion coefficients (I/I_spec, with I_spec from each
device table's own strong-inversion slope) do not show that at the old block:
both devices sat at about 0.003 at ss -20 C, and MP's local kappa was 0.60
against MN's 0.74 all the same. What moves row 3 is each device's local kappa
at its own length and width, which the sizing reads from the tables; the
attempt at equal inversion level (row3_equal_inversion, I/I_spec within 18% at
every -20 C corner) meets row 3 too, with short devices whose floor is far
worse.

## Row 1's floor: out of reach within the searched space

The block misses the floor at ff_85c and fs_85c (4073.2 Hz worst, fs_85c,
signoff's figure). What sets the hot floor: at 85 C the floor
span's current is the devices' leakage and weak-inversion current with about
4 Ut of headroom each side, while the top of the band at ss -20 C needs the
opposite, strong devices. The search of the three earlier ties (L 0.35 to 20 um, MN to 16 um and MP
to 32 um in fingers) predicted no design under 226 Hz, none under 621 Hz that
also keeps the top, and none under 3.4 kHz that also keeps row 3; the well
knee keeps the top with weaker devices but leaves that trade with row 3 in
place (above). Three attempts that analysis says could close it were
measured by signoff's ac bench on their extracted layouts at 15 corners
(`make attempt-sims`, peak_range.attempt_sim: a scratch copy of the project
with the attempt's record and schematic, then `signoff sim
signoff/gmc_integrator.toml ac`); each folder holds the record, the command's
output and the figure at every corner (measured_ac.csv):

| attempt | tie, MN, MP | predicted floor | worst fc_floor_hz (signoff) | worst fc_top_hz | fc_error_pct |
|---|---|---|---|---|---|
| floor_long_pair_top_kept | fixed_well, 2/16 x1, 2/20 x1 | 622 Hz | 626.3 (sf_85c), missed at 4 corners | 21186 (ss_m20c), met | 8.5 |
| floor_narrowest_pair | fixed_well, 0.42/12 x1, 0.42/20 x1 | 226 Hz | 220.7 (fs_85c), missed at 1 corner | 3861 (ss_m20c), missed at 5 | 7.2 |
| floor_centred_wide_mn | centred, 4/20 x4, 0.42/20 x1 | 559 Hz | 729.2 (sf_85c), missed at 4 corners | 10493 (ss_m20c), missed at 2 | 28.9 (row 5 missed) |

All three miss. The best figure is 220.7 Hz at fs_85c (floor_narrowest_pair),
10% over the limit, at the cost of the top of the band, row 3 and row 4. The
locked specification names these three records as the row's `out_of_reach`,
so the row is printed as unmet and stays on signoff/pending with the block's
figure. Beyond the searched space (other topologies, a supply above 1.0 V)
nothing is named. The floor attempts were measured on the fixed well before
the knee existed; the dc and noise benches were added to `make attempt-sims`
after them, so their folders hold the ac bench's figures only.
