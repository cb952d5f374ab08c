# peak-range

peak-range sizes subthreshold transconductance-C integrators on sky130A at a
reduced supply (no rail above 1.0 V), for cochlea-style filter banks of
hundreds of integrators tuned from audio-band corner frequencies. It is a
Python 3.11 tool and one proving block, `gmc_integrator`: the self-biased
two-transistor transconductor (an nfet_01v8_lvt and a pfet_01v8_lvt, gates as
input, drains as output, no bias device) with its 1 pF cap_mim_m3_1
integrating capacitor, tuned by its rail span VP - VN. The reference is the
paper *Dynamic Range of Subthreshold Transconductance-C Integrators*.

## Two commands

    make        # the main job: build the block and sign it off
    make test   # the tests (pytest); this is the project's test command

Both install what they need (`pip install -e '.[test]'`). `make test` runs
pytest side by side on the machine's cores (pytest-xdist, `-n $(JOBS)`). CI
runs `.ci/run`: it installs, checks the tools, runs `make test`, `make all`,
then `signoff run signoff/gmc_integrator.toml`, makes the datasheet into
build/datasheet/ and compares it with the committed one (`make
datasheet-check`), prints signoff/pending, and fails when the run has changed
or added a file in the tree (`git status --porcelain`, the files named).

## Where things are

| folder | holds |
|---|---|
| xschem/ | gmc_integrator.sch, the schematic, drawn; make writes its netlist to build/netlist/ |
| design/ | gmc_integrator.json, the design record that the layout reads (the study's winner, written by `peak-range size`) |
| peak_range/layout/ | the klayout.db primitives (`mos`, `mimcap`, `guard_ring`), the block generator, the guard-ring check |
| signoff/ | gmc_integrator.toml (the project's sign-off configuration), the locked specifications gmc_integrator.limits.toml and gmc_sos.limits.toml (the second-order section, not built yet), and pending (open items) |
| tests/ | pytest tests; cases/ (inputs written here), fixtures/ (files from elsewhere), faults/ (deliberate test bugs, as patches) |
| docs/ | review.md (the design review's findings and the test or run for each); attempts/ (design checks and study attempts) |
| build/ | everything made; not committed |

## The tool's equations (Release 1)

peak_range implements the reference paper's laws and proves them:
`laws` (Equations 2 and 3, and the weak-inversion law of each device with its
body for the four body ties: self-bias point, Ib, g_out as the slope of the
full law, the unequal-kappa output law), `noise` (Equations 4 to 6 and the
band-limited integral), `distortion` (Equations 8 and 9 for uniform, sine and
normal inputs, for the sinh law and a tabulated g(Vin)), `ratios` (Equations
10 to 14, with a bounded root finder), `series` (the sympy series of Equation
9, held against scipy quadrature in tests/test_series.py over kappa sigma/Ut
from 0.01 to 0.5) and `paper`. `peak-range paper` prints the paper's
documented figures (tests/fixtures/paper_figures.toml, Section VI) beside the
recomputed ones; they are compared and printed, never pass marks. The pass
marks are hand calculations and the series proof. The faults `sinh_to_tanh`
and `kappa_in_noise_numerator` are patches in tests/faults/ that signoff's
faults check applies to a copy.

## Process data and sizing (Release 1)

`make characterise` (`peak-range characterise`) runs one ngspice launch a
corner at the specification's 15 corners, one thread each, spread over the
cores: gate sweeps of nfet_01v8_lvt and pfet_01v8_lvt on a grid of finger W
(0.42 to 4 um) and L (0.35 to 20 um) at five reverse body biases (0 to 1.0 V) and two
drain voltages, a drain sweep, an operating point and a flicker .noise run.
It writes data/kappa_i0.csv (kappa and I0 fitted in the saturated
weak-inversion window, with the window and the residual beside each),
device_caps.csv, flicker.csv, drain.csv and threshold_moves.csv; CI remakes
them into build/ and compares them by value (`make check-generated`: numbers
to a relative 1e-5, with an absolute floor for each column that can be zero,
and text exactly), because numpy's kernels, chosen by CPU, move a fit's sixth
digit between hosts. Every ngspice run of the tool
loads the kit's combined library as signoff does: the process's section of
libs.tech/combined/sky130.lib.spice with the sections it calls written out and
the specification's passive corner swapped in (peak_range.spice.write_models),
with gmin 1e-16 S in every deck.

`make size` (`peak-range size` with the defaults, which are the
specification's rows: band 200 Hz to 20 kHz, DLDR 38 dB, 1 pF) searches
13608 candidates: the four
body ties (source, fixed_well, centred and well_knee), Ln and Lp from 0.35 to
20 um, MN to 16 um and MP to 32 um in fingers of the characterised widths (a
device of F fingers is F characterised fingers). It predicts every row at
every corner from the characterisation's tables and prints each figure as met
or missed with each device's inversion coefficient and local kappa at the
1 kHz span. Row 1's floor is out of reach (the specification's
`out_of_reach`), so it picks by the rule of docs/design.md: among the
candidates that meet every other row with the margin that the tool's measured
error needs, the least worst floor. It prints the front of worst floor
against the least 2% input (`--front CSV` writes it). The rows' limits and
the corners are read from the specification (peak_range.spec).
`--candidate RECORD` evaluates one design record's sizes; `--all CSV` writes
every candidate's margins in the rule's order. It evaluates all candidates
of a corner at once in arrays (peak_range.batch), corners and candidate chunks
side by side in `--jobs` processes, and draws the 3402 layouts in the same
pool. The search takes about 45 s on 8 cores (about 5 CPU-minutes), for the
band as for one `--fc` (docs/benchmarks.md). It prints its progress on
stderr, the candidates evaluated at all 15 corners and the layouts drawn, each
of its total, 20 times over the search; `--quiet` prints none. CI does not run
it. It writes the attempt docs/attempts/sizing_default; the block is the
measured best of the candidates (below), which the hand-drawn schematic
follows. docs/misses.md lists what misses.

## Sizing a filter bank's integrators: three commands

`peak-range` works from any folder of a clone installed with `pip install -e`.
The process data it needs (the characterisation's sweeps and tables) is made
on first use into a cache ($PEAK_RANGE_CACHE, else $XDG_CACHE_HOME/peak-range,
else ~/.cache/peak-range), in a folder named by a hash of the model files and
the grid that made it (its source.txt names them); a progress line shows while
it characterises (about 2 CPU-minutes). A changed model file or grid makes a
new set.

    peak-range size --fc 1k --c 1p --dr 40 --dr-kind dfdr-normal

sizes one integrator for one corner frequency: at every corner it prints the
span that gives 1 kHz, the headroom and Isum there, the shot and flicker
noise, the 2% sine input, the chosen dynamic range and whether each is met.
`--dr-kind` is one of dldr-sine, dldr-uniform, dldr-normal, dfdr-sine,
dfdr-uniform, dfdr-normal (Equations 13 and 14 of the reference paper,
through the unequal-kappa law). A range the given C can't reach names the C
that would. It writes gmc_integrator.sized.json in the current folder unless
`--out` says where.

    peak-range size --band 200:20k --c 1p --dr 38 --dr-kind dldr-sine

sizes for a tuning range (the specification's row 1 by default), reading rows
2 to 4 at the 1 kHz span.

    peak-range tune design/gmc_integrator.json --fc-list tests/cases/bank_100.txt --out bank.csv

tunes the channels of a bank on one design: the list holds one corner
frequency a line (SI prefixes allowed, `#` starts a comment). The CSV has a
row a channel: `channel`, `fc_hz`, and for every corner `<corner>_span_v`
(the rail span VP - VN that gives that fc), `<corner>_isum_a` (Isum there),
`<corner>_headroom_ut` (min(Vo - VN, VP - Vo)/Ut there) and `<corner>_flag`
(empty where tuned; `below_floor` or `above_top` where the fc lies outside
the design's tuning range at that corner, and then the other three are
empty). Each span holds with VN at VSUB (the centred tie's VN is
(1.0 V - span)/2), and raising VN at the same span raises fc through MN's
body effect. `make bench-tune` tunes five channels of that bank again by
ngspice bisection on the schematic at tt_27c, ss_m20c and fs_85c, picked at
each corner between the tool's own floor and top there, and prints both
spans and CPU times. A corner where no channel lies inside the tuning range
compares nothing and fails the target: at fs_85c the block's floor lies
above the whole bank (docs/misses.md).

Bad input (fc <= 0, an fc that no corner of any candidate reaches within the
span of 1.0 V, C <= 0, a band upside down, an unknown kit such as nokit, an
unknown dynamic-range kind, a garbled or empty line of the list) exits 2 with
a clear message and writes nothing.

## The study and the block's design (Release 1)

Each attempt is a folder of docs/attempts/: the design record that `peak-range
size` wrote, its output, and ngspice's figures at the 15 corners on the
schematic with its sizes (`make study-runs`, peak_range.study). `make study`
regenerates docs/study.md and each attempt's report.md from the committed
files, each corner measured beside predicted with the tool's error. The
attempts: the sizing's own pick (sizing_default), one for each body tie
(tie_*), and four chosen by analysis for row 3 (row3_*, each with a README
that gives its reason and a candidate.json of its sizes); their best,
row3_long_mn_short_mp, was the block before the well knee.

The attempts at the least hot floor that keeps every other row (pick_*) and
at the floor alone (floor_*) are measured by signoff's own benches on their
extracted layouts instead: `make attempt-sims` (peak_range.attempt_sim)
copies the project to build/attempt_sim/NAME with the attempt's record,
draws its layout, and runs `signoff sim` with the ac and dc benches at the 15
corners and the noise bench at tt_27c, writing each bench's output and
figures beside the record. The block is pick_knee_mp16_x2, the measured best
under the pick rule (well_knee, MN 0.42/20 um, MP 4/16 um x2). docs/design.md
gives the sizes, the reasons, the measured candidates, and for each row
missed its best figure.

## Benches

signoff measures the specification's rows with the project's benches, in
command form (`python3 -m peak_range.benches ac|noise|dc|sine`, [[bench]] entries of
signoff/gmc_integrator.toml). Each renders its ngspice deck from benches/
(ac.sp, noise.sp, dc.sp, sine.sp; the search in search.inc, the rails of the body tie and the
operating point in macros.inc), includes signoff's header and the netlist
under test, and runs ngspice once with one thread: the floor span by bisection
on headroom and the 1 kHz span by bisection in span, 40 steps each, inside
the deck's .control script. fc is read from the written response in log-log.
The tool's predictions for row 5 come from design/gmc_integrator.json and
build/process_data (`make process-data`, made by `make all`), never from the
netlist under test. `make mc` runs the ac bench at 300 mismatch samples at
tt_27c and summarises fc at the tool's 1 kHz span (peak_range.mc), holding its
sigma/mean against signoff's.

## Views

- **xschem symbol**: xschem/gmc_integrator.sym, the six ports in the record's
  order (IN OUT VP VN VNW VSUB). xschem/gmc_integrator_tb.sch places it in
  unity feedback with its rails and an AC current into OUT; `make tb` writes
  its netlist and the kit's combined section (tt) into build/netlist/
  (tests/test_views.py holds the pins against the schematic's).
- **LEF**: lef/gmc_integrator.lef, by Magic's `lef write` from the built GDS
  (views/write_lef.tcl; `make lef` builds build/lef/, `make lef-update`
  copies it to lef/). signoff's lef check and its [[rebuilt]] entry hold it.
- **Verilog-A**: views/gmc_integrator.va, a behavioural view for simulating
  a bank. The view and its check are of the schematic, without the layout's
  wiring capacitance at IN and OUT, so the view's fc lies above the
  extracted block's at the same span. Each device's current is ln I of the
  characterisation's gate sweeps, a Chebyshev series in Vgs at each of the
  seven Vsb points and a cubic spline between them, with the drain factor
  (1 - exp(-Vds/Ut))(1 + lambda (Vds - 0.5 V)); so the sinh law holds about
  Vo with the span's own kappa and Ib. The node capacitance is the MiM plus
  cgg, cgd, cdg and cdd of both devices and their drain junctions from the
  schematic netlist's .op at spans 0.15 to 1 V, linear between them. The
  white noise is each device's channel noise, 2 q I in weak inversion moving
  toward the gm-based form, with one factor a corner sized from the
  transistor .noise at the 1 kHz span, plus flicker.
  `python3 -m peak_range.vagen params` writes views/gmc_integrator_params.csv
  and `python3 -m peak_range.vagen va` the source; `make check-generated`
  remakes both and compares them. `make osdi` compiles it with OpenVAF into
  build/osdi/; ngspice loads it with `pre_osdi`. `make va-check` holds it
  against the schematic netlist at the 15 corners and five spans (225
  figures; 219 met, docs/misses.md), and `make va-bank` simulates a
  16-channel bank with both (docs/benchmarks.md).
- **Datasheet**: docs/datasheet.md and docs/datasheet/ (each plot's PNG and
  the CSV of its points), generated by `peak-range datasheet` from the last
  signoff run's tables and the benches' printed sweeps; it names that run on
  its lines that start with `Run:`. `make datasheet` writes it into
  build/datasheet/, `make datasheet-check` compares that with the committed
  copy (figures to a relative 1e-4, plots by their points, the `Run:` lines
  left out), and `make datasheet-update`, run by a developer after a signoff
  run, is the only target that rewrites docs/datasheet.md.

## Layout

`make layout` draws build/gds/gmc_integrator.gds with the project's own
klayout.db primitives from design/gmc_integrator.json: the MiM on the left,
MP (mirrored, in its n-well and n+ ring on VNW) above MN (in its p+ ring on
VSUB) on the right. IN joins the gates on met2 between the rings; OUT joins
the drains on met2 and climbs to met4 to the MiM's top plate; VP and VN leave
the sources on met2; the MiM's bottom plate (met3) is strapped to the p+ ring.
Each port has a text label on its metal in the top cell. Rule values are cited
by rule name in peak_range/layout/rules.py.

The faults that need only layout are patches in tests/faults/ with a
[[fault]] entry each: `guard_ring_removed` must fail `make check-layout`,
`nfet_tenth_width` must fail signoff's lvs, `mim_half_area` row 5 (the
measured fc moves, the tool's does not). `nfet_tenth_width_fc`, the tenth-width
MN through row 5, cannot simulate and is a listed miss on signoff/pending.
signoff applies them to a copy.

Make targets: `netlist` (xschem), `layout` (build/gds/gmc_integrator.gds),
`check-layout` (each MOS inside a closed tap ring of its type, on its net),
`process-data` (the benches' tables), `all` (install, netlist, layout, check-layout, process-data, check-generated), `mc`, `bench-tune`, `bench-size` (the sizing's and the tuning's times and memory, docs/benchmarks.md), `va-check`, `va-bank`, `datasheet`, `datasheet-check`, `datasheet-update`, `lef`, `lef-update`, `study-runs`, `study`, `characterise`, `size`, `pair-check` (the fits against ngspice; exits 1 while it misses, docs/misses.md), `signoff`.

## Tools the project needs

ngspice, xschem, Magic, netgen, KLayout (and its Python module), OpenVAF,
and `signoff`, the machine's sign-off command. `signoff` runs DRC (the kit's
KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction and
the specification's benches on the extracted netlist. Its last line is the
verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is on signoff/pending. The sky130A kit is read from $PDK_ROOT.

## Where each figure comes from

| figure | made by |
|---|---|
| area (row 6) | signoff's lvs check: the layout's bounding box, `gmc_integrator.area_um2`; 1394.5 um2 against the specification's 3000 um2 (`signoff run signoff/gmc_integrator.toml`, run of 2026-12-24, SIGNOFF OPEN) |
| DFDR, DLDR and slopes of the reference paper | `peak-range paper` (peak_range.paper) |
| kappa, I0, capacitances, flicker, threshold moves | `make characterise`, data/*.csv (each names its generator in its first lines) |
| the study: fc_top, fc_floor and the 2% input at every corner, measured and predicted | `make study-runs` then `make study`: docs/study.md (run of 2026-12-24) |
| predicted rows at every corner | `make size`; the default target's run is docs/attempts/sizing_default |
| rows 1, 2 and 5, fc_mismatch | signoff's ac and noise benches on the extracted block (same run): fc_top 37.6 kHz worst (ss_m20c), fc_floor 4073 Hz worst (fs_85c, missed, out of reach), noise 51.0 uV (tt_27c), fc error 15.0% worst (ff_27c), noise error 1.12 dB worst (ff_85c), sigma/mean 0.0290 of 30 samples |
| the 300-sample Monte Carlo | `make mc` (run of 2026-12-24, the block): mean 984.6 Hz, sigma 25.0 Hz, sigma/mean 0.0254 of fc at the tool's 1 kHz span, tt_27c; histogram in build/mc/ |
| rows 3 and 4, DFDR | signoff's dc and sine benches on the extracted block (same run): the 2% sine input 10.33 mV worst (fs_m20c), DLDR 43.74 dB worst (ff_m20c), DFDR 39.38 dB worst (ff_m20c, the stretch row missed); at tt_27c the dc bench reads 14.513 mV and the sine bench 14.476 mV |
| row 1's floor, out of reach | three attempts measured by `signoff sim ... ac` at 15 corners (`make attempt-sims`, docs/attempts/floor_*): best 220.7 Hz at fs_85c; the specification names them as the row's `out_of_reach` (docs/design.md) |
| the pick and its candidates | five attempts measured by signoff's ac, dc and noise benches (`make attempt-sims`, run of 2026-12-24, docs/attempts/pick_*); the sizing's front in docs/attempts/sizing_default/front.csv; the trade plotted in the datasheet (docs/design.md) |
| the corner crossings | `make crossings` (signoff/gmc_integrator_crossings.toml, the ac bench at 15 crossing corners, run of 2026-12-24): docs/crossings.md |
| first-size fc check | docs/attempts/first_sizes (a short ngspice run on the schematic) |
| MiM capacitance | peak_range.layout.primitives.mim_capacitance_f, the combined library's cap_mim_m3_1 expression, 2 fF/um2 (W + 0.15 um)^2 at the typical corner, constants read from the kit's parameters_cap_*.spice: 1.0004 pF at 22.215 x 22.215 um; tests/test_spice.py holds it against ngspice at the typical, high and low corners |

The specification is signoff/gmc_integrator.limits.toml, a locked copy that
the project never edits. Each open item is a row of signoff/pending, which CI
prints after every run.
