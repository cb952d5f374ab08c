# Sizing for the default target (issue 4 run)

Command, run on 2026-12-23 from the project's root after `make characterise`:

    python3 -m peak_range.cli size --band 200:20k --c 1p --dr 38 --dr-kind dldr-sine --out docs/attempts/sizing_default/design.json

It searched 540 candidates (three ties; Ln 1, 2, 4, 8 um; Lp 2, 4, 8, 16,
20 um; Wn and Wp 0.42, 1, 2 um; one finger each) at the 15 corners, in about
50 s of wall time on 8 cores. It chose the same design as the fixed-well
attempt of the body-tie study, which is now the block. The figures below are the tool's
predictions from the characterisation's tables, not measurements: no bench
has measured them yet. design.json beside this file is the record it wrote.
The study measured that design with ngspice at every corner:
docs/attempts/tie_fixed_well/report.md.

One figure of this table was held against a second simulation: fc_top at
tt 27 C for the first sizes, 153454 Hz from the tables against 153341 Hz
from ngspice on the pair with the kit's MiM (tests/test_sizing.py).

Output, verbatim:

    peak-range size: 540 candidates; chosen tie fixed_well, MN W/L 1.0/8.0 um, MP W/L 2.0/8.0 um, MiM 22.2 um a side
    corner    fc_top_hz      fc_floor_hz span_v head_ut      span1k_v Isum_top_a Isum_floor_a  Isum_1k_a a2pct_mv      shot_uv flick_uv dldr_db
    tt_m20c      125539 met            1.0  0.340    4.14 met       0.680  3.782e-08    2.018e-13  2.182e-10     6.68 MISSED    49.1      4.7   39.62 met
    tt_27c       289381 met           21.7  0.330    4.02 met       0.560  1.153e-07    4.845e-12  2.760e-10     9.80 MISSED    52.5      5.1   42.38 met
    tt_85c       494660 met          367.8  0.330    4.17 MISSED    0.410  2.743e-07    1.013e-10  3.256e-10    14.05 met       56.1      5.4   44.92 met
    ss_m20c       31867 met            0.5  0.400    4.07 met       0.780  9.743e-09    1.293e-13  2.591e-10     7.21 MISSED    47.1      5.1   40.63 met
    ss_27c       103901 met           12.5  0.390    4.04 met       0.660  3.937e-08    3.169e-12  3.254e-10    10.75 met       50.4      5.5   43.53 met
    ss_85c       243025 met          194.8  0.380    4.07 met       0.500  1.242e-07    5.999e-11  3.336e-10    15.07 met       54.0      5.8   45.85 met
    ff_m20c      392599 met            1.9  0.280    4.19 met       0.580  1.270e-07    3.317e-13  1.874e-10     6.02 MISSED    51.5      4.4   38.31 met
    ff_27c       630578 met           39.4  0.270    4.01 met       0.460  2.797e-07    7.739e-12  2.376e-10     9.15 MISSED    54.8      4.7   41.42 met
    ff_85c       847915 met          617.3  0.270    4.10 MISSED    0.310  5.197e-07    1.516e-10  2.765e-10    12.98 met       58.3      4.8   43.92 met
    sf_m20c       38244 met            2.2  0.470    4.20 met       0.780  1.025e-08    4.350e-13  2.531e-10     5.75 MISSED    48.8      4.6   38.38 met
    sf_27c       130224 met           45.8  0.460    4.06 met       0.650  4.334e-08    1.026e-11  2.787e-10     8.48 MISSED    52.0      4.9   41.20 met
    sf_85c       317247 met          704.5  0.460    4.16 MISSED    0.490  1.420e-07    1.953e-10  3.010e-10    12.02 met       55.9      5.2   43.60 met
    fs_m20c      312275 met            0.4  0.210    4.09 met       0.590  1.185e-07    1.042e-13  2.410e-10     7.19 MISSED    49.8      5.1   40.13 met
    fs_27c       481428 met           15.0  0.220    4.09 met       0.470  2.504e-07    3.363e-12  2.868e-10    11.39 met       52.6      5.3   43.65 met
    fs_85c       629923 met         1415.5  0.340    4.12 MISSED    0.340  4.523e-07    4.148e-10  4.148e-10    15.47 met       55.8      5.5   45.80 met  (floor above 1 kHz: rows 2 to 4 read at the floor span)
    area_um2 = 833.6 met (drawn layout's bounding box; limit 3000)
    worst-corner margin -0.850 decades; wrote docs/attempts/sizing_default/design.json
