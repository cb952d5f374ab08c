# Attempt pick_knee_mp16_x2 (the least hot floor that keeps every other row)

Sizes: well_knee tie; MN nfet_01v8_lvt 0.42/20 um x 1; MP pfet_01v8_lvt 4/16 um x 2; the block's MiM (22.215 um a side).

## Why it was measured

A design beside the front, just under the 2% input's limit by prediction: two MP fingers at 16 um halve MP's current and lower the hot floor; the tool predicts the 2% input 0.5% short of 10 mV, and it has read this family of long MN and short MP 7 to 8% low at the cold corners, so the measurement decides.

## How it was made and measured

candidate.json holds the sizes; `peak-range size --candidate candidate.json --out design.json` wrote design.json and size_output.txt (the tool's prediction at the 15 corners). `make attempt-sims` measured it with signoff's ac and dc benches at the 15 corners and the noise bench at tt_27c on its extracted layout, in a scratch copy of the project (signoff_sim_ac.txt, signoff_sim_dc.txt, signoff_sim_noise.txt, and the figures at every corner in measured_ac.csv, measured_dc.csv and measured_noise.csv). docs/design.md compares it with the other candidates.
