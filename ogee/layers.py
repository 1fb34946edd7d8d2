"""SKY130 GDS layer map."""

# (layer, datatype) pairs as the kit's layer table names them
NWELL = (64, 20)
NWELL_LABEL = (64, 5)
NWELL_PIN = (64, 16)
PWELL_LABEL = (64, 59)
PWELL_PIN = (122, 16)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVTP = (78, 44)
LVTN = (125, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
LI1_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
AREAID_SC = (81, 4)
PR_BOUNDARY = (235, 4)

# drawing layer -> (pin layer, label layer) for the layers that carry pins
PIN_LAYERS = {
    LI1: (LI1_PIN, LI1_LABEL),
    MET1: (MET1_PIN, MET1_LABEL),
    MET2: (MET2_PIN, MET2_LABEL),
    NWELL: (NWELL_PIN, NWELL_LABEL),
}

# LEF names of the routing layers
LEF_NAMES = {LI1: "li1", MET1: "met1", MET2: "met2", NWELL: "nwell"}
