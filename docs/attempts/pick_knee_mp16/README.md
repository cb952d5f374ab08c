# Attempt pick_knee_mp16 (the least hot floor that keeps every other row)

Sizes: well_knee tie; MN nfet_01v8_lvt 0.42/20 um x 1; MP pfet_01v8_lvt 4/16 um x 4; the block's MiM (22.215 um a side).

## Why it was measured

The next design along the front with more margin on the 2% input: MP at 16 um carries more current, which lifts the top and brings MP's kappa nearer MN's at the cold corners, at the cost of a higher hot floor.

## How it was made and measured

candidate.json holds the sizes; `peak-range size --candidate candidate.json --out design.json` wrote design.json and size_output.txt (the tool's prediction at the 15 corners). `make attempt-sims` measured it with signoff's ac and dc benches at the 15 corners and the noise bench at tt_27c on its extracted layout, in a scratch copy of the project (signoff_sim_ac.txt, signoff_sim_dc.txt, signoff_sim_noise.txt, and the figures at every corner in measured_ac.csv, measured_dc.csv and measured_noise.csv). docs/design.md compares it with the other candidates.
