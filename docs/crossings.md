# Corner crossings

## Design

The locked limits name 15 corners. At each one the MiM capacitor moves with the transistors, high
with ss, low with ff and typical with tt, sf and fs, and vdd is 1.0 V. A real die need not pair them
so. Its MiM dielectric is made apart from the transistors, and its supply may sag. The crossings run the
ac bench, the shortest of the four, at corners where these move apart.

| Group | Crossings | Why |
|---|---|---|
| Passives against transistors | ss at -20 and 85 C with the low MiM, ff at -20 and 85 C with the high MiM | The MiM sets fc at a given current. The low MiM raises the slow corners' fc and the high MiM lowers the fast corners' |
| Passives against transistors | sf and fs at -20 and 85 C, each with the high and with the low MiM | The skewed corners are typical in the locked set |
| Low supply | ss_m20c, ff_85c and fs_85c at 0.9 V, each with its own MiM | The top of the tuning range is the span of vdd, and the well sits at vdd below the knee |

The kit moves its resistor and capacitor corners together. The block has no resistor, so only the
MiM counts.

### The configuration

signoff/gmc_integrator_crossings.toml includes the locked limits and the project's configuration,
and adds the 15 crossing corners. Nothing in the locked file is changed or overridden. The rows and
limits are the locked ones, read at the crossings in place of the locked corners. `make crossings`
runs the ac bench at the corners that the file itself adds, on the extracted layout, with no
mismatch samples.

    signoff sim signoff/gmc_integrator_crossings.toml ac --samples 0 --corner ss_m20c_mim_low,ss_85c_mim_low,
      ff_m20c_mim_high,ff_85c_mim_high,sf_m20c_mim_high,sf_m20c_mim_low,sf_85c_mim_high,sf_85c_mim_low,
      fs_m20c_mim_high,fs_m20c_mim_low,fs_85c_mim_high,fs_85c_mim_low,ss_m20c_0v9,ff_85c_0v9,fs_85c_0v9

signoff prints each crossing's figures and each ac row met or missed, and leaves spec/table.md and
spec/values.csv in build/signoff/gmc_integrator_crossings.sim.ac/. It exits 1 while a row misses,
and the rule fails with it. CI does not run it.

### The bench at a crossing

signoff gives a command bench its corner's name, process, temperature and vdd in SIGNOFF_CORNER,
SIGNOFF_PROCESS, SIGNOFF_TEMP and SIGNOFF_VDD. Its help names no variable for the resistor and
capacitor corner, so the bench reads the MiM corner from the header that the run loads. signoff
writes the kit's section into the header with the passive corner swapped in, and the bench takes
the one parameters_cap file that it includes. A header with none, or with two, stops the bench.

The deck needs nothing new. It holds the well at vdd below the knee, drops it by 0.3 V at the span of
vdd and reads the top there, so at 0.9 V the top span is 0.9 V and the well 0.6 V. The tool's side of row 5 (peak_range.benches.Tool) changes as follows.

| Part | At a locked corner | At a crossing |
|---|---|---|
| Device tables | The corner's own | Those of the locked corner with the same process and temperature |
| Ctot | The corner's MiM | The crossing's MiM, in place of the tables' corner's |
| Rails | vdd from SIGNOFF_VDD | vdd from SIGNOFF_VDD, through laws.rails |
| Fixed span (fc_fixed_span_hz) | The sizing's 1 kHz span there | The same span as at the locked corner whose tables it reads |

The crossings move only the MiM and vdd, so every crossing has tables. A process and temperature
that the process data lacks stops the bench, and no other corner's tables stand in.

## Results

The run was `make crossings` on 2026-12-24, on the block of design/gmc_integrator.json (well_knee,
MN 0.42/20 um x1, MP 4/16 um x2, MiM 22.215 um), after the block's signoff run of the same day. It
took 11.7 s of wall time and 43 s of CPU time on 8 cores.

| Crossing | Transistors | Temperature (C) | MiM | vdd (V) | fc_top_hz | fc_floor_hz | fc_error_pct | Row 1 top | Row 1 floor | Row 5 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_m20c_mim_low | ss | -20 | low | 1.0 | 44713 | 0.039774 | 10.4 | met | met | met |
| ss_85c_mim_low | ss | 85 | low | 1.0 | 1.6816e+05 | 21.65 | 12.6 | met | met | met |
| ff_m20c_mim_high | ff | -20 | high | 1.0 | 1.8129e+05 | 0.26271 | 11.5 | met | met | met |
| ff_85c_mim_high | ff | 85 | high | 1.0 | 2.8622e+05 | 507.61 | 8.55 | met | **missed** | met |
| sf_m20c_mim_high | sf | -20 | high | 1.0 | 42145 | 0.31754 | 7.67 | met | met | met |
| sf_m20c_mim_low | sf | -20 | low | 1.0 | 50185 | 0.38272 | 9.13 | met | met | met |
| sf_85c_mim_high | sf | 85 | high | 1.0 | 1.5987e+05 | 84.338 | 10.8 | met | met | met |
| sf_85c_mim_low | sf | 85 | low | 1.0 | 1.8917e+05 | 101.72 | 12.9 | met | met | met |
| fs_m20c_mim_high | fs | -20 | high | 1.0 | 1.6609e+05 | 0.28957 | 12.1 | met | met | met |
| fs_m20c_mim_low | fs | -20 | low | 1.0 | 1.9672e+05 | 0.34966 | 14.3 | met | met | met |
| fs_85c_mim_high | fs | 85 | high | 1.0 | 2.5859e+05 | 3717.2 | 10.9 | met | **missed** | met |
| fs_85c_mim_low | fs | 85 | low | 1.0 | 3.0392e+05 | 4478.2 | 12.9 | met | **missed** | met |
| ss_m20c_0v9 | ss | -20 | high | 0.9 | 14068 | 0.032833 | 8.63 | **missed** | met | met |
| ff_85c_0v9 | ff | 85 | low | 0.9 | 2.65e+05 | 1135.8 | 8.66 | met | **missed** | met |
| fs_85c_0v9 | fs | 85 | typical | 0.9 | 2.2138e+05 | 7045.9 | 11 | met | **missed** | met |

Row 1 top is tuning_top (at least 20000 Hz), Row 1 floor is tuning_floor (at most 200 Hz) and
Row 5 is fc_prediction (at most 20%).

### Misses

Row 1's top misses at ss_m20c_0v9: the top span falls from 1.0 to 0.9 V, and the top from 37552 Hz
at ss_m20c to 14068 Hz. The specification reads the top at a span of 1.0 V, which a 0.9 V supply
cannot give, so the crossing asks more of the block than the locked corners do. Holding 20 kHz at
0.9 V would need about 1.4 times the current at the top, that is a stronger MP, and a stronger MP
raises the hot floor that the block was picked to lower. The design is not changed for it. The case
is listed in docs/misses.md and narrows the open row brief:release2:corner_crossings on
signoff/pending; a row of its own under brief:crossings would need a reason starting with 'tool:'
to pass the lock, which this miss does not have.

Row 1's floor misses at the five hot crossings of ff and fs. The locked limits list this row as out
of reach, and it misses at ff_85c and fs_85c among the locked corners too. The MiM moves these
floors by its own ratio. The low supply raises the floor at ff_85c and fs_85c, because the well at
0.9 V leaves MP less reverse body bias at the floor span.

| Crossing | Figure | At the crossing | At the locked corner | Locked corner |
|---|---|---|---|---|
| ss_m20c_0v9 | fc_top_hz | 14068 | 37552 | ss_m20c |
| ff_85c_mim_high | fc_floor_hz | 507.61 | 612.61 | ff_85c |
| ff_85c_0v9 | fc_floor_hz | 1135.8 | 612.61 | ff_85c |
| fs_85c_mim_high | fc_floor_hz | 3717.2 | 4073.2 | fs_85c |
| fs_85c_mim_low | fc_floor_hz | 4478.2 | 4073.2 | fs_85c |
| fs_85c_0v9 | fc_floor_hz | 7045.9 | 4073.2 | fs_85c |

The locked corners' figures are those of the block's signoff run of 2026-12-24 (docs/datasheet.md).
Row 5 is met at every crossing; its worst is 14.3% at fs_m20c_mim_low, against 15.0% at ff_27c in
the datasheet.

The first run of the crossings, on the block before (fixed_well, MN 0.42/20 um x1, MP 4/4 um x2),
missed the same rows: the top at ss_m20c_0v9 (13940 Hz) and the floor at the same five crossings
(up to 56910 Hz at fs_85c_0v9).
