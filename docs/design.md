# gmc_integrator: the design and why

The block is the study's attempt `row3_long_mn_short_mp`, as the sizing tool
wrote it (design/gmc_integrator.json, copied from
docs/attempts/row3_long_mn_short_mp/design.json). The layout reads that
record and the xschem schematic is drawn with the same sizes. signoff's drc,
lvs and pex pass on it and the area is 1109.9 um2 against the specification's
3000 um2 (`signoff run signoff/gmc_integrator.toml --only drc,lvs,pex`,
2026-12-24). Every figure below is on the kit's combined library, with each finger's
junctions in the tool's characterisation (issue 12), which
signoff loads, with gmin 1e-16 S (issue 9), and is the study's measurement
(ngspice on the schematic with the attempt's sizes at the 15 corners, `make
study-runs`, run of 2026-12-24) unless it says "predicted". The study is not
signoff's benches: rows 1 to 6 are judged by those, on the extracted block
(below).

| device | size | reason |
|---|---|---|
| MN, nfet_01v8_lvt | one finger, W 0.42 um, L 20 um | a long, narrow nfet: its local kappa falls from about 0.74 (L 8 um) to 0.69 to 0.70 at the -20 C corners, toward MP's. Not widened for the tenth-width fault (design review, finding 6): its lvs entry catches it |
| MP, pfet_01v8_lvt | two fingers, W 4 um each (8 um), L 4 um | a short, wide pfet: its local kappa rises to 0.68 to 0.69 at -20 C. With the two kappas within 0.02 the even-order term of unequal kappas (design review, finding 4) is small, and the 2% input is 12.9 mV or more at every corner |
| CI, cap_mim_m3_1 | 22.215 x 22.215 um | 1.0004 pF at tt by the combined library's expression, 2 fF/um2 (W + 0.15 um)^2, which tests/test_spice.py holds against ngspice (the specification's 1 pF at the typical corner) |
| body tie | `fixed_well`: VNW at 1.0 V | as the study's winner before; the fixed well also wins among the row-3 attempts (row3_centred, the same kind of sizes on the centred tie, floors at 70.6 kHz against 35.0 kHz) |

**Fingers.** A device of F fingers is drawn in the schematic as W of one
finger, nf = 1, mult = F. The layout draws F poly fingers over one diffusion,
and Magic extracts F devices of one finger each; LVS merges them. The kit's
own nf form (W total, nf = F) would not simulate the same: its delvto reads
the total W, which moves the threshold by up to 35 mV at fs and the current
by up to 48% (tests/test_fingers.py, listed in docs/misses.md). The sizing
models F fingers as F characterised fingers, which ngspice holds within
0.004% for the mult and the separate-device forms.

## Why the block changed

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

**The block is the attempt that meets the most rows, then has the largest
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

## signoff's figures on the extracted block

`signoff run signoff/gmc_integrator.toml` (run of 2026-12-24, SIGNOFF OPEN)
measures every binding row at the 15 corners on the extracted netlist with
the project's four benches. Worst figure and corner:

| row | limit | worst | corner | met |
|---|---|---|---|---|
| 1, top (fc at 1.0 V) | at least 20 kHz | 40.44 kHz | ss_m20c | met |
| 1, floor | at most 200 Hz | 33.18 kHz | fs_85c | missed (out of reach, below) |
| 2, noise at 1 kHz | at most 100 uV rms | 54.73 uV | tt_27c | met |
| 3, 2% sine input (dc bench) | at least 10 mV | 13.00 mV | ff_m20c | met |
| 4, DLDR sine | at least 38 dB | 44.86 dB | ff_m20c | met |
| 5, fc error | at most 20% | 9.03% | fs_m20c | met |
| 5, noise error | at most 1.5 dB | 0.73 dB | fs_85c | met |
| 6, area | at most 3000 um2 | 1109.9 um2 | | met |
| stretch, floor 20 Hz | at most 20 Hz | 33.18 kHz | fs_85c | missed |
| stretch, DFDR sine | at least 40 dB | 41.17 dB | ff_m20c | met |
| stretch, fc mismatch | sigma/mean at most 0.1 | 0.0336 (30 samples) | tt_27c | met |

The static and the dynamic 2% input agree at tt_27c: 14.872 mV from the dc
bench and 14.871 mV from the sine bench on the schematic (`signoff sim ...
dc|sine --corner tt_27c --schematic`); tests/test_benches.py holds them within
5%.

## Row 1's floor: out of reach within the searched space

The block misses the floor at the five 85 C corners and at fs 27 C (33.18 kHz
worst, fs_85c, signoff's figure). What sets the hot floor: at 85 C the floor
span's current is the devices' leakage and weak-inversion current with about
4 Ut of headroom each side, while the top of the band at ss -20 C needs the
opposite, strong devices. The search predicts no design of its space (three
body ties, L 0.35 to 20 um, MN to 16 um and MP to 32 um in fingers) under
226 Hz, none under 621 Hz that also keeps the top, and none under 3.4 kHz
that also keeps row 3. Three attempts that analysis says could close it were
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
10% over the limit, at the cost of the top of the band, row 3 and row 4. Row
1's floor is named out of reach within the searched space, printed as unmet,
and kept on signoff/pending with this reason. The locked specification would
take the attempts as the row's `out_of_reach`; the limits file is locked, so
that is said in the pending row instead. Beyond the searched space (other
topologies, a supply above 1.0 V) nothing is named.
