"""GDS layer and datatype numbers of ihp-sg13g2, as in the kit's sg13g2.lyp and sg13g2.map, and the
contact and via rules that every leaf draws with."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
MIM = (36, 0)
SUBSTRATE = (40, 0)
PWELL_BLOCK = (46, 21)
HEATRES = (52, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
VMIM = (129, 0)
PR_BOUNDARY = (189, 0)

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# the metals that the wide-line spacing rules name
METALS = {
    "Metal1": METAL1,
    "Metal2": METAL2,
    "Metal3": METAL3,
    "Metal4": METAL4,
    "Metal5": METAL5,
    "TopMetal2": TOPMETAL2,
}

# contacts and vias (um): Cont.a, Cont.b, Cont.c, Cont.e (to gate), M1 end over a contact, Via1.a, Via1.b
CUT = 0.16
CUT_SPACE = 0.18
CUT_PITCH = CUT + CUT_SPACE
CUT_IN_ACTIV = 0.07
CUT_TO_GATE = 0.11
CUT_M1_END = 0.05
VIA = 0.19
VIA_SPACE = 0.22
VIA_PITCH = VIA + VIA_SPACE
VIA_INSET = 0.1

# source and drain strips: metal1 kept under 0.3 um so the wide-line spacing never applies beside them
STRIP_M1 = 0.28
EDGE_STRIP = CUT_IN_ACTIV + CUT + CUT_TO_GATE
INNER_STRIP = 2 * CUT_TO_GATE + CUT
# gate poly past the active edge
GATE_END = 0.18
