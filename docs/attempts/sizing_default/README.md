# Sizing for the default target (issue 4 run)

Command, run on 2026-12-23 from the project's root after `make characterise`:

    python3 -m peak_range.cli size --band 200:20k --c 1p --dr 38 --dr-kind dldr-sine --out docs/attempts/sizing_default/design.json

It searched 540 candidates (three ties; Ln 1, 2, 4, 8 um; Lp 2, 4, 8, 16,
20 um; Wn and Wp 0.42, 1, 2 um; one finger each) at the 15 corners, in 48 s
of wall time on 8 cores (4.2 CPU-minutes). The figures below are the tool's
predictions from the characterisation's tables, not measurements: no bench
has measured them yet. design.json beside this file is the record it wrote.
design/gmc_integrator.json still holds the first sizes: the layout reads it
and the schematic is drawn to it, so the sized design becomes the block only
when the schematic is redrawn (the body-tie study, issue 5).

One figure of this table was held against a second simulation: fc_top at
tt 27 C for the first sizes, 153454 Hz from the tables against 153341 Hz
from ngspice on the pair with the kit's MiM (tests/test_sizing.py).

Output, verbatim:

    peak-range size: 540 candidates; chosen tie fixed_well, MN W/L 1.0/8.0 um, MP W/L 1.0/16.0 um, MiM 22.2 um a side
    corner    fc_top_hz      fc_floor_hz span_v head_ut      span1k_v Isum_top_a Isum_floor_a  Isum_1k_a a2pct_mv      shot_uv flick_uv dldr_db
    tt_m20c       61363 met            0.9  0.360    4.02 met       0.720  1.856e-08    1.851e-13  2.426e-10     4.47 MISSED    50.7      5.1   35.86 MISSED
    tt_27c       133868 met           21.6  0.360    4.03 met       0.600  5.302e-08    4.887e-12  2.903e-10     6.81 MISSED    53.8      5.3   39.00 met
    tt_85c       225808 met          319.4  0.360    4.03 MISSED    0.450  1.193e-07    9.045e-11  3.223e-10    10.60 met       57.2      5.6   42.30 met
    ss_m20c       16785 MISSED         0.5  0.420    4.11 met       0.820  5.112e-09    1.326e-13  3.009e-10     4.77 MISSED    48.7      5.5   36.76 MISSED
    ss_27c        50919 met           13.5  0.420    4.16 met       0.690  1.977e-08    3.472e-12  3.051e-10     7.30 MISSED    51.5      5.7   39.96 met
    ss_85c       111668 met          180.4  0.410    4.00 met       0.540  5.775e-08    5.715e-11  3.427e-10    11.48 met       55.0      6.1   43.32 met
    ff_m20c      181825 met            1.6  0.300    4.00 met       0.620  5.765e-08    2.875e-13  2.038e-10     4.28 MISSED    53.1      4.7   35.08 MISSED
    ff_27c       290722 met           44.6  0.310    4.18 met       0.500  1.206e-07    8.920e-12  2.449e-10     6.48 MISSED    56.1      4.9   38.22 met
    ff_85c       396835 met          592.5  0.310    4.09 MISSED    0.350  2.169e-07    1.508e-10  2.694e-10     9.91 MISSED    59.4      5.0   41.40 met
    sf_m20c       19289 MISSED         2.1  0.490    4.15 met       0.810  5.086e-09    4.202e-13  2.376e-10     4.13 MISSED    50.1      4.8   35.27 MISSED
    sf_27c        61821 met           46.7  0.490    4.10 met       0.680  2.080e-08    1.062e-11  2.535e-10     6.06 MISSED    53.2      5.0   38.09 met
    sf_85c       141945 met          609.1  0.490    4.02 MISSED    0.530  6.347e-08    1.737e-10  3.019e-10     9.02 MISSED    56.9      5.4   40.95 met
    fs_m20c      147440 met            0.5  0.240    4.23 met       0.630  5.529e-08    1.141e-13  2.638e-10     4.85 MISSED    51.3      5.4   36.47 MISSED
    fs_27c       225137 met           12.1  0.240    4.17 met       0.510  1.108e-07    2.786e-12  2.988e-10     7.80 MISSED    53.9      5.6   40.15 met
    fs_85c       300370 met          336.8  0.280    4.11 MISSED    0.360  1.938e-07    9.784e-11  3.091e-10    12.49 met       56.8      5.7   43.79 met
    area_um2 = 1017.9 met (drawn layout's bounding box; limit 3000)
    DR 38 dB is not reached at C = 1e-12 F (worst corner 35.08 dB); C = 1.96e-12 F would reach it at these sizes
    worst-corner margin -0.484 decades; wrote docs/attempts/sizing_default/design.json
