# Benchmarks

## The bank with the Verilog-A view

The bench simulates a filter bank twice, once with the Verilog-A view (views/gmc_integrator.va compiled by
OpenVAF, with the corner's row of views/gmc_integrator_params.csv) and once with the transistor netlist. It is
`make va-bank` (peak_range.vabank). It is a benchmark and not a timed test, and no time is a limit.

The bank is every sixth channel of tests/cases/bank_100.txt, the indices 0, 6, 12 and so on up to 90 counted
from 0. That gives 16 channels from 200 Hz to 13.16 kHz. Each channel sits at the span that the tool tunes it
to at the corner (peak_range.tune). Each channel is one gmc_integrator in unity feedback, with IN and OUT one
net. It has its own VN, VP and VNW sources at its span for the design's body tie, and VSUB is ground. Each
channel also has its own current source into OUT.

One deck holds all 16 channels, and the same deck runs with either netlist. Both launches use the same header,
which is the kit's combined library at the corner with gmin 1e-16 S. Each launch is one ngspice thread. A
launch runs two analyses.

1. The ac from 1 mHz to 10 MHz at 20 points a decade. Each channel's fc is where its response falls 3 dB
   below its value at 1 mHz, read as the benches read it.
2. A 20 ms transient with a 1 kHz sine of 5 pA into every channel and a maximum step of 1 us. The largest
   output is 0.63 mV, small against Ut. Each channel's 1 kHz amplitude is a least-squares fit of a 1 kHz
   sine and an offset over the last 10 ms.

A channel's fc meets its limit when the view's is within 5% of the transistors'. Its amplitude meets its
limit when the view's is within 0.5 dB of the transistors'. A figure past either is MISSED and the command
exits 1. The CPU time of a launch is ngspice's own, from the children's resource usage. The netlist loading,
ac and transient times are those that ngspice prints with `rusage all`.

### The run

The run is `make va-bank`, that is
`python3 -m peak_range.vabank --osdi build/osdi/gmc_integrator.osdi --work build/va_bank`, at tt_27c on
2026-12-24. All 32 figures are met.

| Index | Target fc (Hz) | Span (V) | fc, transistors (Hz) | fc, view (Hz) | fc error (%) | Amplitude, transistors (mV) | Amplitude, view (mV) | Amplitude error (dB) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 200.0 | 0.5061 | 209.40 | 209.53 | +0.06 | 0.6347 | 0.6348 | +0.002 |
| 6 | 264.4 | 0.5226 | 276.62 | 276.75 | +0.05 | 0.6245 | 0.6246 | +0.001 |
| 12 | 349.5 | 0.5393 | 365.45 | 365.56 | +0.03 | 0.6081 | 0.6082 | +0.001 |
| 18 | 462.0 | 0.5555 | 482.95 | 482.96 | +0.00 | 0.5823 | 0.5824 | +0.002 |
| 24 | 610.8 | 0.5707 | 637.85 | 637.62 | -0.04 | 0.5444 | 0.5446 | +0.002 |
| 30 | 807.4 | 0.5862 | 842.63 | 842.00 | -0.07 | 0.4931 | 0.4933 | +0.004 |
| 36 | 1067.3 | 0.6019 | 1112.7 | 1111.5 | -0.11 | 0.4303 | 0.4306 | +0.007 |
| 42 | 1411.0 | 0.6179 | 1469.1 | 1466.8 | -0.16 | 0.3616 | 0.3621 | +0.011 |
| 48 | 1865.2 | 0.6341 | 1939.0 | 1935.2 | -0.20 | 0.2941 | 0.2945 | +0.015 |
| 54 | 2465.7 | 0.6506 | 2557.3 | 2551.7 | -0.22 | 0.2332 | 0.2337 | +0.018 |
| 60 | 3259.5 | 0.6674 | 3371.8 | 3363.0 | -0.26 | 0.1817 | 0.1822 | +0.022 |
| 66 | 4308.9 | 0.6846 | 4448.7 | 4435.6 | -0.29 | 0.1399 | 0.1403 | +0.025 |
| 72 | 5696.1 | 0.7022 | 5866.0 | 5847.0 | -0.32 | 0.1069 | 0.1073 | +0.029 |
| 78 | 7529.9 | 0.7201 | 7729.6 | 7700.7 | -0.37 | 0.0814 | 0.0817 | +0.032 |
| 84 | 9954.0 | 0.7384 | 10180 | 10140 | -0.40 | 0.0619 | 0.0621 | +0.035 |
| 90 | 13158.7 | 0.7572 | 13415 | 13359 | -0.41 | 0.0469 | 0.0471 | +0.036 |

| Figure | Worst | Channel | Limit | Met |
|---|---:|---:|---:|---:|
| fc | -0.41% | 90 | 5% | 16 of 16 |
| 1 kHz amplitude | +0.036 dB | 90 | 0.5 dB | 16 of 16 |

The transistors' fc lies 2 to 5% above each target because the tool's spans come from its own law, and the
bench compares the view with the transistors at the same span. In this run each channel's transient amplitude
agrees with its own ac magnitude at 1 kHz times 5 pA within 0.0001 dB on both netlists.

| Time (s) | Transistors | View | Transistors over view |
|---|---:|---:|---:|
| ngspice CPU | 2.79 | 2.03 | 1.38 |
| Netlist loading | 0.18 | 0.28 | |
| ac | 0.006 | 0.002 | |
| Transient | 2.51 | 1.67 | 1.51 |
| Total analysis | 2.52 | 1.67 | |

The view's transient is 1.5 times as fast as the transistors' in this run, not orders of magnitude faster.
The CPU times are those of one run on a machine shared with other jobs, and they move by some tenths of a
second from run to run.

## The sizing search and the bank tuning

`make bench-size` (peak_range.bench_size) runs three commands, each as a child in its own folder under
build/bench_size, and prints each one's wall time, its CPU time (the children's resource usage, which takes in
every worker process) and its peak memory. The peak memory is given two ways. The tree figure is the largest sum
of the resident sets of the command's process tree, read from /proc every 0.1 s. The process figure is the
largest single process's ru_maxrss. The summed resident sets count the shared libraries once a process, about
145 MB for each of the nine processes of a search.

- `size_fc_1000` is `peak-range size --fc 1000 --jobs 8 --quiet`, one corner frequency of a bank.
- `size_whole` is `peak-range size --jobs 8 --quiet`, the whole default search over the specification's band.
- `tune_bench` is `python3 -m peak_range.tune bench` on tests/cases/bank_100.txt, the tool's tuning of 100
  channels at 15 corners against ngspice's bisection on the schematic at five channels of tt_27c, ss_m20c and
  fs_85c (`make bench-tune`).

The search evaluates the 13608 candidates (four body ties, nine lengths of each device, six widths of MN and
seven of MP) at the 15 corners in arrays. A job is one chunk of candidates of one tie at one corner, the jobs
run side by side in eight processes, and the 3402 layouts are drawn in the same process pool. The tuning solves every channel of a corner together.

### The run

The run is `make bench-size` on 2026-12-24, on the eight-core machine with the process data already made.

| Command | Wall (s) | CPU (s) | Tree peak (MB) | Largest process (MB) |
|---|---:|---:|---:|---:|
| size_fc_1000 | 42.1 | 312.6 | 1803 | 443 |
| size_whole | 42.0 | 303.3 | 1830 | 443 |
| tune_bench | 3.5 | 6.8 | 262 | 443 |

| Bank tuning | Tool | ngspice's bisection | ngspice over tool |
|---|---:|---:|---:|
| CPU a channel-corner (ms) | 0.09 | 140.5 | 1640 |

The tuning bench exits 1 in this run. At fs_85c four channels lie 13.6 to 14.9 mV from ngspice's spans, and the
tool tunes channel 64 where ngspice finds it below the floor. The cause is the node capacitance the tool takes at
one bias point (docs/misses.md). At tt_27c and ss_m20c every compared channel lies within 5 mV.

### Before the search in arrays

The search before evaluated one candidate at a time, about 0.6 to 1 s of CPU each. These runs shared the machine
with other jobs, so their wall times are high.

| Command, 2026-12-24 | Wall | CPU (s) |
|---|---:|---:|
| `peak-range size --fc 1000 --jobs 4` | 33 min 38 s | 7075 |
| `peak-range size --tie T --jobs 4`, for each of source, fixed_well and centred | 8 min 38 s to 12 min 38 s | about 1900 each |
| the whole search over four ties (docs/attempts/sizing_default), 6 jobs | 21.6 min | not recorded |
| `make bench-tune`, the tool a channel-corner | | 0.40 ms, 303 times faster than ngspice's 122 ms |

Both searches in arrays pick the same designs as the one before. For each of the ties source, fixed_well and
centred over the default band, the pick is the same, every figure agrees within a relative 2.2e-14, and the
3402 rows of `--all` come out in the same order. The block's record through `--candidate`, at the default band
and at `--fc 1000`, agrees within 4e-15, and `--fc 1000` picks the design the search before picked. The bias
point of the arrays replays the scalar solve's own grid cell and bisection about its Newton root, so Vo is the
scalar's to the bit. The tuning takes the Newton root without that replay, and its spans lie within 2e-12 V of
the scalar tuning's.

The CPU times move by a third from run to run on this machine. The tool's time for the bank was 0.09 to 0.16 ms
a channel-corner over three runs of `make bench-tune` and `make bench-size` on 2026-12-24, and ngspice's about 130
to 160 ms, which puts the ratio between 976 and 1640.
