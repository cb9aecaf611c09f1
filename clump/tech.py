"""IHP SG13G2 layers and the layout rules that clump's generators draw to.

Layer numbers are those of the kit's KLayout layer properties (sg13g2.lyp). Each rule value names the
section of the kit's "SG13G2 Layout Rules" document that it comes from, and carries the rule's name as
the kit's DRC deck spells it; tests/test_tech.py holds every value to the deck's rule table.
All lengths are in database units of 1 nm (DBU = 0.001 um), the kit's 5 nm grid being GRID.
"""

DBU = 0.001          # um per database unit
GRID = 5             # nm; section 3.1 (off-grid)

# (layer, datatype)
ACTIV = (1, 0)
ACTIV_MASK = (1, 20)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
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
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
HEATRES = (52, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
SUBSTRATE = (40, 0)
MIM = (36, 0)
VMIM = (129, 0)
EMWIND = (33, 0)
TRANS = (26, 0)
TEXT = (63, 0)
PR_BOUNDARY = (189, 4)

# Metal stack in order, with the via that lands on each metal from below, its pin and label layers.
METALS = {
    "metal1": dict(layer=METAL1, pin=METAL1_PIN, text=METAL1_TEXT, via_below=CONT),
    "metal2": dict(layer=METAL2, pin=METAL2_PIN, text=METAL2_TEXT, via_below=VIA1),
    "metal3": dict(layer=METAL3, pin=METAL3_PIN, text=METAL3_TEXT, via_below=VIA2),
    "metal4": dict(layer=METAL4, pin=METAL4_PIN, text=METAL4_TEXT, via_below=VIA3),
    "metal5": dict(layer=METAL5, pin=METAL5_PIN, text=METAL5_TEXT, via_below=VIA4),
    "topmetal1": dict(layer=TOPMETAL1, pin=TOPMETAL1_PIN, text=TOPMETAL1_TEXT, via_below=TOPVIA1),
    "topmetal2": dict(layer=TOPMETAL2, pin=TOPMETAL2_PIN, text=TOPMETAL2_TEXT, via_below=TOPVIA2),
}
METAL_ORDER = list(METALS)


class Rule(int):
    """A length in nm that remembers its rule name and its section of the layout rules."""

    def __new__(cls, nm, name, section):
        obj = int.__new__(cls, nm)
        obj.name = name
        obj.section = section
        return obj


class Area(int):
    """An area in nm² that remembers its rule name and its section of the layout rules."""

    def __new__(cls, nm2, name, section):
        obj = int.__new__(cls, nm2)
        obj.name = name
        obj.section = section
        return obj


def _r(nm, name, section):
    return Rule(nm, name, section)


# Section 5.1 NWell
NW_ENC_NTAP = _r(240, "NW.e", "5.1")     # NWell enclosure of an NWell tie's N+ Activ
NW_ENC_NTAP_HV = _r(620, "NW.e1", "5.1")  # the same inside ThickGateOx
# Section 5.5 Activ
ACT_W = _r(150, "Act.a", "5.5")          # min width
ACT_S = _r(210, "Act.b", "5.5")          # min space
# Section 5.8 GatPoly
GAT_W = _r(130, "Gat.a", "5.8")
GAT_S = _r(180, "Gat.b", "5.8")
# Section 5.10 pSD
PSD_ENC_ACT = _r(30, "pSD.c1", "5.10")   # pSD enclosure of p+ Activ (substrate tie)
PSD_W = _r(310, "pSD.a", "5.10")
PSD_S = _r(310, "pSD.b", "5.10")
# Section 5.14 Cont
CNT_W = _r(160, "Cnt.a", "5.14")         # exact width
CNT_S = _r(180, "Cnt.b", "5.14")
CNT_ENC_ACT = _r(70, "Cnt.c", "5.14")    # Activ enclosure of Cont
CNT_ENC_GAT = _r(70, "Cnt.d", "5.14")    # GatPoly enclosure of Cont
CNT_ENC_M1 = _r(50, "M1.c1", "5.16")     # Metal1 endcap enclosure of Cont (M1.c is 0 on the sides)
# Section 5.16 Metal1
M1_W = _r(160, "M1.a", "5.16")
M1_S = _r(180, "M1.b", "5.16")
M1_WIDE_S = _r(220, "M1.e", "5.16")      # space where either line is wider than 0.3 um
# Section 5.17 Metal(n), n = 2 to 5
MN_W = _r(200, "Mn.a", "5.17")
MN_S = _r(210, "Mn.b", "5.17")
MN_WIDE_S = _r(240, "Mn.e", "5.17")      # space where either line is wider than 0.39 um
# Sections 5.19 Via1 and 5.20 Via(n)
VIA_W = _r(190, "V1.a", "5.19")          # exact width, Via1 to Via4
VIA_S = _r(220, "V1.b", "5.19")
VIA_ENC = _r(10, "V1.c", "5.19")         # enclosure by the metal below (Vn.c: 5 nm)
VIA_ENC_END = _r(50, "V1.c1", "5.19")    # endcap enclosure on two opposite sides
# SalBlock (Sal.*), EXTBlock (EXTB.*) and rppd (Rppd.*): the kit's DRC deck names these rules but not
# their sections, and the layout rules document here is not machine-readable, so the section is None.
SAL_ENC_GAT = _r(200, "Sal.c", None)     # SalBlock extension over GatPoly
SAL_S_CNT = _r(200, "Sal.e", None)       # SalBlock space to Cont
EXTB_S_PSD = _r(310, "EXTB.c", None)     # EXTBlock space to unrelated pSD
RPPD_W = _r(500, "Rppd.a", None)         # min width of the resistor body
RPPD_L = _r(500, "Rppd.e", None)         # min length of the resistor body
# Section 7.2 latch-up
LU_TIE = _r(20000, "LU.b", "7.2")        # max distance from N+ Activ to a substrate tie

# Labels: text on the pin purpose of the metal, read by Magic and by the kit's LVS deck.


def um(nm):
    """nm (database units) to um, for messages."""
    return nm * DBU


def snap(nm):
    """Round a length in nm to the kit's 5 nm grid."""
    return int(round(nm / GRID)) * GRID


# rppd heads and neighbours. The space between two bodies is GatPoly's (Gat.b, 5.8).
RPPD_ENC_PSD = _r(180, "Rppd.b", None)   # pSD enclosure of the rppd body (also pSD.n)
RPPD_SAL_CNT = _r(200, "Rppd.c", None)   # SalBlock space to Cont on an rppd head: a min and a max
RPPD_ENC_EXTB = _r(180, "Rppd.d", None)  # EXTBlock enclosure of the rppd GatPoly, heads included
SAL_W = _r(420, "Sal.a", None)           # SalBlock min width
SAL_S = _r(420, "Sal.b", None)           # SalBlock min space or notch
EXTB_W = _r(310, "EXTB.a", None)         # EXTBlock min width
EXTB_S = _r(310, "EXTB.b", None)         # EXTBlock min space or notch
CNTB_L = _r(340, "CntB.a1", "5.15")      # ContBar min length (its width is Cnt.a, CntB.a)
CNTB_S = _r(280, "CntB.b", "5.15")       # ContBar min space
CNTB_ENC_GAT = _r(70, "CntB.d", "5.15")  # GatPoly enclosure of ContBar
CNTB_ENC_M1 = _r(50, "CntB.h1", "5.15")  # Metal1 enclosure of ContBar, all sides

# MOS devices. The thin-oxide least L is Gat.a and the least finger width Act.a.
NW_ENC_PACT = _r(310, "NW.c", "5.1")          # NWell enclosure of P+ Activ outside ThickGateOx
NW_ENC_PACT_HV = _r(620, "NW.c1", "5.1")      # the same inside ThickGateOx
ACT_SD_EXT = _r(230, "Act.c", "5.5")          # Activ source/drain extension past the gate
TGO_ENC_ACT = _r(270, "TGO.a", "5.7")         # ThickGateOx extension over Activ
TGO_ENC_GATE = _r(340, "TGO.c", "5.7")        # ThickGateOx extension over the gate (GatPoly over Activ)
GAT_L_HV_N = _r(450, "Gat.a3", "5.8")         # least L of a 3.3 V NFET
GAT_L_HV_P = _r(400, "Gat.a4", "5.8")         # least L of a 3.3 V PFET
GAT_ENDCAP = _r(180, "Gat.c", "5.8")          # GatPoly extension over Activ
GAT_S_ACT = _r(70, "Gat.d", "5.8")            # GatPoly space to Activ
PSD_ENC_PACT_NW = _r(180, "pSD.c", "5.10")    # pSD enclosure of P+ Activ in NWell
PSD_ENC_PGATE = _r(300, "pSD.i", "5.10")      # pSD enclosure of a PFET gate outside ThickGateOx
PSD_ENC_PGATE_HV = _r(400, "pSD.i1", "5.10")  # the same inside ThickGateOx
CNT_GAT_S_ACT = _r(140, "Cnt.e", "5.14")      # Cont on GatPoly space to Activ
CNT_ACT_S_GAT = _r(110, "Cnt.f", "5.14")      # Cont on Activ space to GatPoly
GAT_AREA = Area(90000, "Gat.e", "5.8")        # GatPoly least area, nm²
M1_AREA = Area(90000, "M1.d", "5.16")         # Metal1 least area, nm²

# MIM capacitor (cap_cmim). The deck spells these MIM.x and the rule table Mim_x. Vmim takes TopVia1's
# size, and TopMetal1 encloses it as it does TopVia1.
MIM_W = _r(1140, "MIM.a", "6.11")             # least plate width
MIM_S = _r(600, "MIM.b", "6.11")              # plate to plate
MIM_ENC_M5 = _r(600, "MIM.c", "6.11")         # Metal5 enclosure of MIM
MIM_ENC_VIA = _r(360, "MIM.d", "6.11")        # MIM enclosure of TopVia1 and Vmim
MIM_S_TM1 = _r(600, "MIM.e", "6.11")          # TopMetal1 space to MIM
MIM_AREA = Area(1300000, "MIM.f", "6.11")     # least plate area, nm²
MIM_MAX_AREA = Area(5625000000, "MIM.g", "6.11")   # largest plate area, nm²
TV1_W = _r(420, "TV1.a", "5.21")              # exact TopVia1 width
TV1_S = _r(420, "TV1.b", "5.21")
TV1_ENC_TM1 = _r(420, "TV1.d", "5.21")        # TopMetal1 enclosure of TopVia1
TM1_W = _r(1640, "TM1.a", "5.22")
TM1_S = _r(1640, "TM1.b", "5.22")
# Above Metal5: the routing of MIM arrays
TV1_ENC_M5 = _r(100, "TV1.c", "5.21")         # Metal5 enclosure of TopVia1
TV2_W = _r(900, "TV2.a", "5.24")              # exact TopVia2 width
TV2_S = _r(1060, "TV2.b", "5.24")
TV2_ENC_TM1 = _r(500, "TV2.c", "5.24")
TV2_ENC_TM2 = _r(500, "TV2.d", "5.24")
TM2_W = _r(2000, "TM2.a", "5.25")
TM2_S = _r(2000, "TM2.b", "5.25")
MN_HUGE_S = _r(600, "Mn.f", "5.17")           # Metal(n) space where a line is wider than 10 um over a 10 um run
SLIT_FREE_W = _r(30000, "Slt.c", "7.3")       # widest metal that needs no slits
