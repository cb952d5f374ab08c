"""GDS layer and datatype numbers of sky130A.

From the kit's KLayout DRC deck (sky130A_mr.drc, its layer definitions) and
its layer map (sky130A.map: labels are datatype 5 on li1 and the metals).
"""

# drawing layers, (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVTP = (78, 44)

# text labels
LI_LABEL = (67, 5)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)
MET4_LABEL = (71, 5)

# pin purposes, drawn under a label so that LEF writers see a pin
LI_PIN = (67, 16)
MET1_PIN = (68, 16)
MET2_PIN = (69, 16)
MET3_PIN = (70, 16)
MET4_PIN = (71, 16)

LABEL_OF = {LI: LI_LABEL, MET1: MET1_LABEL, MET2: MET2_LABEL, MET3: MET3_LABEL, MET4: MET4_LABEL}
PIN_OF = {LI: LI_PIN, MET1: MET1_PIN, MET2: MET2_PIN, MET3: MET3_PIN, MET4: MET4_PIN}
