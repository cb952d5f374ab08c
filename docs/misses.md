# Listed misses

Cases that fail, or figures that miss, kept in and printed; none of them fails
CI. Each names the test or run that shows it.

| where | what misses | shown by |
|---|---|---|
| kappa and I0 against a second simulation, span 0.25 V | Isum from the fitted kappa and I0 is 65% low and gm 39% low against ngspice's operating point of the pair (tt 27 C, first sizes, fixed well). MN sits 60 mV above VN, under 4 Ut, and MP carries 0.75 V of body bias: outside the fits' saturated window | tests/test_pair_check.py (xfail, strict); `make pair-check` |
| the same, span 1.0 V | Isum 634% high and gm 1100% high: Vgs is 0.42 V, out of weak inversion, where one exponential does not hold. The sizing reads the simulated tables instead (its fc_top agrees with ngspice within 0.1% at tt 27 C) | tests/test_pair_check.py (xfail, strict) |
| sizing, default target | no candidate meets every row at every corner by the tool's prediction: the best (fixed well, MN 1/8 um, MP 1/16 um) misses the floor at 85 C (tt 319 Hz, ff 593 Hz, sf 609 Hz against the specification's 200 Hz), the top at ss and sf -20 C (16.8 and 19.3 kHz against 20 kHz), the 2% input at 12 corners (4.1 to 9.9 mV against 10 mV) and the DLDR at the five -20 C corners (35.1 to 36.8 dB against 38 dB) | docs/attempts/sizing_default |
| characterisation, white noise | the kit's model gives a diode-connected nfet a white current noise near 2 times 2qI, and a pfet near 0.65 times, at 0.1 nA (data/flicker.csv): the shot-noise law of the reference paper, Equation 4, is not what ngspice simulates. The noise prediction of row 5 uses Equation 5 with kappa from g_out and Isum, so it inherits this | data/flicker.csv |
| reference paper figures | the sine input's DLDR recomputes to 45.39 dB against the documented 45.5 dB (Section VI); the other seven figures agree within 0.02 dB. Compared and printed only | `peak-range paper` |
| first design record | its MiM capacitance, 0.99994 pF at 22.21 um, came from a wrong expression; the kit's expression and ngspice give 1.0012 pF there. The MiM is now 22.20 um, 1.0003 pF | tests/test_layout_primitives.py |
| laws brief | the brief asked for the bias point to move toward the weaker device's rail with unequal I0; the law moves it toward the stronger device's rail (Vo = (VN + VP)/2 + Ut ln(I0p/I0n)/(2 kappa) for a saturated source-tied pair). The test holds the law's sense | tests/test_laws.py |
