Second review of the plan: cases that held
==========================================

The cases came in an issue, from a reading of the plan and the
specification; nothing in them was simulated. Each case that held is entered
here, briefly. The first review's findings and their covers are in
docs/review.md.

1. The Verilog-A model's noise is wrong away from 1 kHz
-------------------------------------------------------

Held, by reasoning; not simulated (the model is not written yet). The plan
(architecture, section 7) sizes the model's white current-noise density from
the noise bench at the 1 kHz span and checks the model only there. The real
density is 2q Isum and Isum follows the span, so a fixed density makes the
model's band noise fall about 13 dB short at 20 kHz and 7 dB high at 200 Hz,
while the real output noise stays near kT/(2 kappa C). The plan also leaves
the model's Ib and Vo fixed. Rule for the part: the model's Ib and Vo are
functions of VP, VN and the body voltages, its noise density is 2q times its
own Isum, and it is checked against the transistor netlist for fc and noise
at the floor span, the 1 kHz span and 1.0 V. The case is on signoff/pending
under the Verilog-A row.

Built in issue 14: views/gmc_integrator.va holds two weak-inversion devices
between the block's ports, so its Ib and Vo follow VP, VN, VNW and VSUB, and
its white noise is 2q of its own currents. `make va-check` holds it against
the transistor netlist at the floor, 1 kHz and 1.0 V spans at three corners:
it meets 1 of the 27 figures, and the misses are listed in docs/misses.md.
