"""sky130A rule values used by the layout primitives, in um.

Each value is named after its rule in the kit's KLayout deck
($PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc) or, where that deck
does not check it, in Magic's sky130A rules (the kit's sky130A.tech, its drc
section), which signoff also runs. Where a value is larger than the rule it
says so: the margin is a choice of this project, not the kit's.
"""

from __future__ import annotations

KIT = "sky130A"
GRID_UM = 0.005  # manufacturing grid of the kit

# Model bins of the kit's lvt devices in the combined library
# (libs.tech/combined/continuous/models_fet.spice, lmin/lmax/wmin of their bins).
MODEL_BINS_UM = {
    "nfet_01v8_lvt": {"l_min": 0.15, "l_max": 20.2, "w_min": 0.42, "w_max": 1010.0},
    "pfet_01v8_lvt": {"l_min": 0.35, "l_max": 20.2, "w_min": 0.42, "w_max": 1010.0},
}

# diffusion and tap
DIFFTAP_1 = 0.15       # difftap.1: diff width
DIFFTAP_3 = 0.27       # difftap.3: diff/tap spacing
DIFFTAP_8 = 0.18       # difftap.8: n-well enclosure of p+ diff (Magic sky130A.tech)
DIFFTAP_9 = 0.34       # difftap.9: n+ diff to n-well spacing (Magic)
DIFFTAP_10 = 0.18      # difftap.10: n-well enclosure of n+ tap (Magic)
DIFFTAP_11 = 0.13      # difftap.11: p+ tap to n-well spacing (Magic)

# poly
POLY_1A = 0.15         # poly.1a: poly width
POLY_2 = 0.21          # poly.2: poly spacing
POLY_7 = 0.25          # poly.7: diff extension past poly (Magic)
POLY_8 = 0.13          # poly.8: poly extension past diff, the end cap (Magic)

# local interconnect contact
LICON_SIZE = 0.17      # licon.1 and licon.3: a square of 0.17
LICON_2 = 0.17         # licon.2: licon spacing
LICON_5A = 0.04        # licon.5a: diff enclosure of licon (Magic)
LICON_5C = 0.06        # licon.5c: diff enclosure of licon on one pair of sides (Magic)
LICON_7 = 0.12         # licon.7: tap enclosure of licon along the narrow direction (Magic)
LICON_8 = 0.05         # licon.8: poly enclosure of licon (Magic)
LICON_8A = 0.08        # licon.8a: poly enclosure of licon on one pair of sides (Magic)
LICON_11 = 0.055       # licon.11: licon on diff to gate spacing (Magic)
LICON_14 = 0.19        # licon.14: poly licon to diff spacing (Magic)
LICON_15 = 0.10        # licon.15 (licon.6 in the KLayout deck asks 0.045): npc enclosure of poly licon (Magic)
NPC_1 = 0.27           # npc.1: npc width

# local interconnect and first contact
LI_1 = 0.17            # li.1: li width
LI_3 = 0.17            # li.3: li spacing
LI_5 = 0.08            # li.5: li enclosure of licon (the deck asks it on two adjacent edges; drawn all round)
MCON_SIZE = 0.17       # ct.1_a and ct.1_b: mcon a square of 0.17
CT_2 = 0.19            # ct.2: mcon spacing

# metal 1 to metal 4 and their vias
M1_1 = 0.14            # m1.1: met1 width
M1_2 = 0.14            # m1.2: met1 spacing
M1_4 = 0.03            # m1.4 (Magic): met1 enclosure of mcon
M1_5 = 0.06            # m1.5: met1 enclosure of mcon on two adjacent edges
M1_6 = 0.083           # m1.6: met1 area, um2
VIA_SIZE = 0.15        # via.1a: via a square of 0.15
VIA_2 = 0.17           # via.2: via spacing
VIA_4A = 0.055         # via.4a: met1 enclosure of via
VIA_5A = 0.085         # via.5a: met1 enclosure of via on two adjacent edges
M2_1 = 0.14            # m2.1: met2 width
M2_2 = 0.14            # m2.2: met2 spacing
M2_4 = 0.055           # m2.4: met2 enclosure of via
M2_5 = 0.085           # m2.5: met2 enclosure of via on two adjacent edges
M2_6 = 0.0676          # m2.6: met2 area, um2
VIA2_SIZE = 0.20       # via2.1a: via2 a square of 0.2
VIA2_2 = 0.20          # via2.2: via2 spacing
VIA2_4 = 0.04          # via2.4: met2 enclosure of via2
VIA2_4A = 0.085        # via2.4a (Magic): met2 enclosure of via2 on one pair of sides
M3_1 = 0.30            # m3.1: met3 width
M3_2 = 0.30            # m3.2: met3 spacing
M3_4 = 0.065           # m3.4: met3 enclosure of via2
VIA2_5 = 0.085         # via2.5: met3 enclosure of via2 on two adjacent edges
VIA3_SIZE = 0.20       # via3.1_a and via3.1_b: via3 a square of 0.2
VIA3_2 = 0.20          # via3.2: via3 spacing
VIA3_4 = 0.06          # via3.4: met3 enclosure of via3
VIA3_5 = 0.09          # via3.5: met3 enclosure of via3 on two adjacent edges
M4_1 = 0.30            # m4.1: met4 width
M4_2 = 0.30            # m4.2: met4 spacing
M4_3 = 0.065           # m4.3: met4 enclosure of via3

# MiM capacitor (capm on met3, top plate met4)
CAPM_1 = 1.0           # capm.1: capm width
CAPM_3 = 0.14          # capm.3: met3 enclosure of capm
CAPM_4 = 0.14          # capm.4: capm enclosure of via3
CAPM_5 = 0.14          # capm.5: capm spacing to via3
CAPM_11 = 1.34         # capm.11: capm to met3 that does not touch it (Magic 1.34; the KLayout deck 0.5)
CAPM_2B = 1.2          # capm.2b_a: bottom plate to other met3

# implants and threshold adjust
NSDM_2 = 0.38          # nsdm.2: nsdm width (psdm.2 the same)
NSDM_1 = 0.38          # nsdm.1: nsdm spacing (psdm.1 the same)
SDM_ENCLOSURE = 0.125  # nsd.10 and psd.10 (Magic): implant enclosure of diff and tap
LVTN_1A = 0.38         # lvtn.1a: lvtn width
LVTN_4B = 0.18         # lvtn.4b: lvtn enclosure of gate (Magic)
NWELL_1 = 0.84         # nwell.1: n-well width
NWELL_2A = 1.27        # nwell.2a: n-well spacing

