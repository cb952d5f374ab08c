# Attempt pick_knee_mp20_x2 (the least hot floor that keeps every other row)

Sizes: well_knee tie; MN nfet_01v8_lvt 0.42/20 um x 1; MP pfet_01v8_lvt 4/20 um x 2; the block's MiM (22.215 um a side).

## Why it was measured

The next point of the front past pick_knee_mp16_x2: MP two 4 um fingers at 20 um carry less current at 4 Ut and lower the hot floor further; the tool predicts the 2% input 7% short of 10 mV, and it read pick_knee_mp16_x2's 3.8% low at fs -20 C, so the measurement shows whether the front's lower end keeps row 3.

## How it was made and measured

candidate.json holds the sizes; `peak-range size --candidate candidate.json --out design.json` wrote design.json and size_output.txt (the tool's prediction at the 15 corners). `make attempt-sims` measured it with signoff's ac and dc benches at the 15 corners and the noise bench at tt_27c on its extracted layout, in a scratch copy of the project (signoff_sim_ac.txt, signoff_sim_dc.txt, signoff_sim_noise.txt, and the figures at every corner in measured_ac.csv, measured_dc.csv and measured_noise.csv). docs/design.md compares it with the other candidates.
