# First sizes: a short ngspice check

This is not one of the body-tie study's attempts; it is the short check that
the issue which drew the first layout asked for.

Design: design/gmc_integrator.json as first written (MN 1/4 um, MP 0.42/8 um,
one finger each, MiM 22.21 x 22.21 um, tie `fixed_well`). The MiM was
then set to 22.20 x 22.20 um, 1.0003 pF at tt by the kit's expression and by
ngspice (22.21 um gave 1.0012 pF; the first record's 0.99994 pF used a wrong
expression). The check was not rerun at 22.20 um; fc moves by 0.09%.

Command, from the project's root after `make netlist`, once for each process
(tt ss ff sf fs) and temperature (-20 27 85):

    docs/attempts/first_sizes/fc_check.sh PROCESS TEMP build/netlist/gmc_integrator.spice RUN_FOLDER

It runs fc_check.sp: the schematic netlist in unity feedback, VN = 0, VP =
span, VNW = 1.0 V, VSUB = 0, an AC current into OUT, fc at -3 dB, one ngspice
launch a corner, one thread. It uses the kit's combined library sections as
they are, so the MiM is at its nominal capacitor corner at every process (the
specification pairs ss with the high and ff with the low capacitor corner:
this check does not). The span grid is coarse (0.05 V steps to 0.3 V, then
0.1 V), so the floor printed is the first grid span with 4 Ut of headroom, an
upper bound on the true floor span.

Result (run on 2026-12-23):

| corner | fc at 1.0 V (Hz) | first grid span with 4 Ut (V) | fc there (Hz) | headroom (Ut) |
|---|---|---|---|---|
| tt -20 C | 73240 | 0.25 | 4.5 | 5.29 |
| tt 27 C | 153350 | 0.4 | 57.7 | 4.67 |
| tt 85 C | 258578 | 0.4 | 710.5 | 4.34 |
| ss -20 C | 23139 | 0.25 | 4.3 | 4.32 |
| ss 27 C | 66891 | 0.5 | 56.6 | 5.54 |
| ss 85 C | 143422 | 0.5 | 661.7 | 5.01 |
| ff -20 C | 174058 | 0.25 | 4.9 | 5.22 |
| ff 27 C | 283872 | 0.4 | 306.3 | 5.91 |
| ff 85 C | 403766 | 0.4 | 2749.0 | 5.40 |
| sf -20 C | 22152 | 0.2 | 4.9 | 4.28 |
| sf 27 C | 69523 | 0.6 | 289.0 | 5.55 |
| sf 85 C | 156877 | 0.6 | 2574.3 | 5.09 |
| fs -20 C | 170325 | 0.3 | 5.6 | 6.09 |
| fs 27 C | 266094 | 0.25 | 29.3 | 4.64 |
| fs 85 C | 369923 | 0.3 | 791.6 | 4.26 |

The top of row 1 (20 kHz at 1.0 V) is reached at every corner, by 11% at
sf -20 C, the worst. The floor (at most 200 Hz) is missed at all five 85 C
corners and at ff 27 C and sf 27 C on this coarse grid, as the design review's
finding 1 foresaw. These are first sizes; the sizing tool and the body-tie
study replace them.
