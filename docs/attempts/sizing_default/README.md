# Sizing for the default target

Command, run on 2026-12-24 from the project's root after `make characterise`
(issue 9: the combined model set, gmin 1e-16 S, the checked readers, the
1 kHz span within 0.5%):

    python3 -m peak_range.cli size --band 200:20k --c 1p --dr 38 --dr-kind dldr-sine --out docs/attempts/sizing_default/design.json

It searched 540 candidates (three ties; Ln 1, 2, 4, 8 um; Lp 2, 4, 8, 16,
20 um; Wn and Wp 0.42, 1, 2 um; one finger each) at the 15 corners. design.json
beside this file is the record it wrote, and size_output.txt its output,
verbatim. The figures are the tool's predictions from the characterisation's
tables, not measurements: no bench and no study run has measured this design.
It is not the block: the block is the body-tie study's fixed_well attempt
(docs/design.md says why it keeps its sizes until issue 10's redesign).

It meets the top of the band, row 3 and the DLDR at every corner by
prediction, and misses the floor at tt, ff, sf and fs 85 C and fs 27 C (worst
22.9 kHz, fs 85 C).
