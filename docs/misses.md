# Listed misses

Cases that fail, or figures that miss, kept in and printed; none of them fails
CI. Each names the test or run that shows it.

| where | what misses | shown by |
|---|---|---|
| kappa and I0 against a second simulation, span 0.25 V | Isum from the fitted kappa and I0 is 52% low and gm 20% low against ngspice's operating point of the pair (tt 27 C, the block's design MN 1/8 um, MP 2/8 um, fixed well; with the first sizes it was 65% and 39%). MN sits 79 mV above VN, under 4 Ut, and MP carries 0.75 V of body bias: outside the fits' saturated window | tests/test_pair_check.py (xfail, strict); `make pair-check` |
| the same, span 1.0 V | Isum 510% high and gm 935% high (first sizes: 634% and 1100%): Vgs is 0.47 V, out of weak inversion, where one exponential does not hold. The sizing reads the simulated tables instead (its fc_top agrees with ngspice within 0.1% at tt 27 C) | tests/test_pair_check.py (xfail, strict) |
| sizing and the body-tie study | no size meets row 1's floor or row 3 at every corner: measured by ngspice, the three attempts' best worst-corner figures are 1308 Hz (floor, fixed well, fs 85 C, against 200 Hz) and 6.23 mV (2% input, source tie, ff -20 C, against 10 mV); the sizing's search of 540 candidates predicts none under 414 Hz or above 8.2 mV | docs/design.md, docs/study.md |
| characterisation, white noise | the kit's model gives a diode-connected nfet a white current noise near 2 times 2qI, and a pfet near 0.65 times, at 0.1 nA (data/flicker.csv): the shot-noise law of the reference paper, Equation 4, is not what ngspice simulates. The noise prediction of row 5 uses Equation 5 with kappa from g_out and Isum, so it inherits this | data/flicker.csv |
| reference paper figures | the sine input's DLDR recomputes to 45.39 dB against the documented 45.5 dB (Section VI); the other seven figures agree within 0.02 dB. Compared and printed only | `peak-range paper` |
| first design record | its MiM capacitance, 0.99994 pF at 22.21 um, came from a wrong expression; the kit's expression and ngspice give 1.0012 pF there. The MiM is now 22.20 um, 1.0003 pF | tests/test_layout_primitives.py |
| laws brief | the brief asked for the bias point to move toward the weaker device's rail with unequal I0; the law moves it toward the stronger device's rail (Vo = (VN + VP)/2 + Ut ln(I0p/I0n)/(2 kappa) for a saturated source-tied pair). The test holds the law's sense | tests/test_laws.py |
