KIT = "ihp-sg13g2"

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)

LAYER_NAMES = {
    ACTIV: "Activ", GATPOLY: "GatPoly", CONT: "Cont", METAL1: "Metal1", METAL1_PIN: "Metal1.pin",
    METAL1_TEXT: "Metal1.text", PSD: "pSD", VIA1: "Via1", METAL2: "Metal2", METAL2_PIN: "Metal2.pin",
    METAL2_TEXT: "Metal2.text", VIA2: "Via2", METAL3: "Metal3", METAL3_PIN: "Metal3.pin",
    METAL3_TEXT: "Metal3.text", NWELL: "NWell", PR_BOUNDARY: "prBoundary",
}

# RULES (um), from the SG13G2 layout rules
NW_ENCLOSE_PACTIV = 0.31       # NW.c
NW_SPACE_NACTIV = 0.31         # NW.d
NW_ENCLOSE_NTIE = 0.24         # NW.e
NW_SPACE_PTIE = 0.24           # NW.f
ACT_WIDTH = 0.15               # Act.a
ACT_SPACE = 0.21               # Act.b
ACT_EXTENSION = 0.23           # Act.c
GAT_WIDTH = 0.13               # Gat.a
GAT_SPACE = 0.18               # Gat.b
GAT_ENDCAP = 0.18              # Gat.c
GAT_SPACE_ACTIV = 0.07         # Gat.d
PSD_WIDTH = 0.31               # pSD.a
PSD_SPACE = 0.31               # pSD.b
PSD_ENCLOSE_PACTIV_NWELL = 0.18  # pSD.c
PSD_ENCLOSE_PACTIV_PWELL = 0.03  # pSD.c1
PSD_SPACE_NACTIV = 0.18        # pSD.d
PSD_SPACE_NACTIV_NWELL = 0.03  # pSD.d1
PSD_ENCLOSE_PGATE = 0.30       # pSD.i
PSD_SPACE_NGATE = 0.30         # pSD.j
CNT_SIZE = 0.16                # Cnt.a
CNT_SPACE = 0.18               # Cnt.b
CNT_ACTIV_ENCLOSURE = 0.07     # Cnt.c
CNT_POLY_ENCLOSURE = 0.07      # Cnt.d
CNT_POLY_SPACE_ACTIV = 0.14    # Cnt.e
CNT_SPACE_GATE = 0.11          # Cnt.f
CNT_PSD_OVERLAP = 0.09         # Cnt.g2
M1_WIDTH = 0.16                # M1.a
M1_SPACE = 0.18                # M1.b
M1_ENDCAP_CONT = 0.05          # M1.c1
M1_WIDE_SPACE = 0.22           # M1.e
VIA1_SIZE = 0.19               # V1.a
VIA1_SPACE = 0.22              # V1.b
M1_ENCLOSE_VIA1 = 0.01         # V1.c
M1_ENDCAP_VIA1 = 0.05          # V1.c1
M2_WIDTH = 0.20                # M2.a
M2_SPACE = 0.21                # M2.b
M2_ENCLOSE_VIA1 = 0.005        # M2.c
M2_ENDCAP_VIA1 = 0.05          # M2.c1
M2_AREA = 0.144                # M2.d
VIA2_SIZE = 0.19               # V2.a
VIA2_SPACE = 0.22              # V2.b
M2_ENCLOSE_VIA2 = 0.005        # V2.c
M2_ENDCAP_VIA2 = 0.05          # V2.c1
M3_WIDTH = 0.20                # M3.a
M3_SPACE = 0.21                # M3.b
M3_ENCLOSE_VIA2 = 0.005        # V2.c
M3_ENDCAP_VIA2 = 0.05          # V2.c1
M3_AREA = 0.144                # M3.d
M1_AREA = 0.09                 # M1.d

DBU = 0.001


def check_kit(name):
    """Refuse any process kit but the one the library is drawn for."""
    if name != KIT:
        raise ValueError(f"unknown process kit {name!r}: the library is drawn for {KIT}")
    return name
