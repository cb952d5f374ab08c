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
| Low supply | ss_m20c, ff_85c and fs_85c at 0.9 V, each with its own MiM | The top of the tuning range is the span of vdd, and the fixed well sits at vdd |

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

The deck needs nothing new. It holds the fixed well at vdd and reads the top at the span of vdd, so
at 0.9 V both are 0.9 V. The tool's side of row 5 (peak_range.benches.Tool) changes as follows.

| Part | At a locked corner | At a crossing |
|---|---|---|
| Device tables | The corner's own | Those of the locked corner with the same process and temperature |
| Ctot | The corner's MiM | The crossing's MiM, in place of the tables' corner's |
| Rails | vdd from SIGNOFF_VDD | vdd from SIGNOFF_VDD, through laws.rails |
| Fixed span (fc_fixed_span_hz) | The sizing's 1 kHz span there | The same span as at the locked corner whose tables it reads |

The crossings move only the MiM and vdd, so every crossing has tables. A process and temperature
that the process data lacks stops the bench, and no other corner's tables stand in.

## Results

The run was `make crossings` on 2026-12-24, on the block of design/gmc_integrator.json as committed
at 20e9ba5 (fixed_well, MN 0.42/20 um x1, MP 4/4 um x2, MiM 22.215 um). The process data and the
layout were built before it. The run took 14.5 s of wall time and 44 s of CPU time on 8 cores, and
each bench run about 2.6 s of CPU time.

| Crossing | Transistors | Temperature (C) | MiM | vdd (V) | fc_top_hz | fc_floor_hz | fc_error_pct | Row 1 top | Row 1 floor | Row 5 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_m20c_mim_low | ss | -20 | low | 1.0 | 49925 | 0.046367 | 6.77 | met | met | met |
| ss_85c_mim_low | ss | 85 | low | 1.0 | 2.5835e+05 | 41.601 | 7.94 | met | met | met |
| ff_m20c_mim_high | ff | -20 | high | 1.0 | 2.5604e+05 | 0.29959 | 7.29 | met | met | met |
| ff_85c_mim_high | ff | 85 | high | 1.0 | 5.3319e+05 | 4321 | 6.30 | met | **missed** | met |
| sf_m20c_mim_high | sf | -20 | high | 1.0 | 45276 | 0.36077 | 4.58 | met | met | met |
| sf_m20c_mim_low | sf | -20 | low | 1.0 | 55896 | 0.44695 | 5.75 | met | met | met |
| sf_85c_mim_high | sf | 85 | high | 1.0 | 2.361e+05 | 96.152 | 6.21 | met | met | met |
| sf_85c_mim_low | sf | 85 | low | 1.0 | 2.9106e+05 | 119.1 | 7.44 | met | met | met |
| fs_m20c_mim_high | fs | -20 | high | 1.0 | 2.3715e+05 | 3.241 | 8.39 | met | met | met |
| fs_m20c_mim_low | fs | -20 | low | 1.0 | 2.925e+05 | 4.0166 | 9.78 | met | met | met |
| fs_85c_mim_high | fs | 85 | high | 1.0 | 4.8312e+05 | 29914 | 5.82 | met | **missed** | met |
| fs_85c_mim_low | fs | 85 | low | 1.0 | 5.945e+05 | 36989 | 6.26 | met | **missed** | met |
| ss_m20c_0v9 | ss | -20 | high | 0.9 | 13940 | 0.037382 | 5.05 | **missed** | met | met |
| ff_85c_0v9 | ff | 85 | low | 0.9 | 4.7923e+05 | 9978.5 | 5.55 | met | **missed** | met |
| fs_85c_0v9 | fs | 85 | typical | 0.9 | 3.9293e+05 | 56910 | 4.64 | met | **missed** | met |

Row 1 top is tuning_top (at least 20000 Hz), Row 1 floor is tuning_floor (at most 200 Hz) and
Row 5 is fc_prediction (at most 20%). The stretch row of a 20 Hz floor misses at the five hot
crossings above and at ss_85c_mim_low, sf_85c_mim_high and sf_85c_mim_low.

### Misses

Row 1's top misses at ss_m20c_0v9. The top span falls from 1.0 to 0.9 V, and the top falls from
40440 Hz at ss_m20c to 13940 Hz. The tool predicts 14643 Hz there. This is a new miss that no locked
corner shows.

Row 1's floor misses at the five hot crossings of ff and fs. The locked limits list this row as out
of reach, and it misses at tt_85c, ff_85c, fs_27c and fs_85c among the locked corners too. The MiM moves these
floors by its own ratio. The low supply raises them, because the fixed well at 0.9 V leaves MP less
reverse body bias and the floor span rises with it.

| Crossing | Figure | At the crossing | At the locked corner | Locked corner |
|---|---|---|---|---|
| ss_m20c_0v9 | fc_top_hz | 13940 | 40440 | ss_m20c |
| ff_85c_mim_high | fc_floor_hz | 4321 | 5348.8 | ff_85c |
| ff_85c_0v9 | fc_floor_hz | 9978.5 | 5348.8 | ff_85c |
| fs_85c_mim_high | fc_floor_hz | 29914 | 33178 | fs_85c |
| fs_85c_mim_low | fc_floor_hz | 36989 | 33178 | fs_85c |
| fs_85c_0v9 | fc_floor_hz | 56910 | 33178 | fs_85c |

The locked corners' figures are those of docs/datasheet.md, from the last signoff run on the same
block.

Row 5 is met at every crossing. Its worst is 9.78% at fs_m20c_mim_low, against 9.03% at fs_m20c in
the datasheet. The tool's Ctot and rails follow the crossings. Had it kept the MiM of the corner
whose tables it reads, its fc would move by the ratio of the two Ctot. That is 24% to 25% where ss
and ff take the other MiM, and 10% to 11% at sf and fs.
