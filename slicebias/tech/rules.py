# ==========================================================================
# rules.py  SKY130 periphery design rules in micrometres
# ==========================================================================

GRID = 0.005                     # x.1b

# ---------------------------------------------------------------------------
# Wells and diffusion
# ---------------------------------------------------------------------------
NWELL_WIDTH            = 0.84    # nwell.1
NWELL_SPACE            = 1.27    # nwell.2a
DIFF_WIDTH             = 0.15    # difftap.1
DIFFTAP_SPACE          = 0.27    # difftap.3
NWELL_ENCLOSE_PDIFF    = 0.18    # difftap.8
NDIFF_NWELL_SPACE      = 0.34    # difftap.9
NWELL_ENCLOSE_NTAP     = 0.18    # difftap.10
PTAP_NWELL_SPACE       = 0.13    # difftap.11

# ---------------------------------------------------------------------------
# Implants
# ---------------------------------------------------------------------------
IMPLANT_WIDTH          = 0.38    # nsd.1, psd.1
IMPLANT_SPACE          = 0.38    # nsd.2, psd.2
IMPLANT_ENCLOSE_DIFF   = 0.125   # nsd.5a, psd.5a
IMPLANT_ENCLOSE_TAP    = 0.125   # nsd.5b, psd.5b

# ---------------------------------------------------------------------------
# Local interconnect contact and li1
# ---------------------------------------------------------------------------
LICON_SIZE             = 0.17    # licon.1
LICON_SPACE            = 0.17    # licon.2
DIFF_ENCLOSE_LICON     = 0.06    # licon.5a, one pair of sides 0.06
TAP_ENCLOSE_LICON      = 0.12    # licon.7
LI_WIDTH               = 0.17    # li.1
LI_SPACE               = 0.17    # li.3
LI_ENCLOSE_LICON       = 0.08    # li.5
LI_AREA                = 0.0561  # li.6

# ---------------------------------------------------------------------------
# Precision poly resistors (rpm and urpm)
# ---------------------------------------------------------------------------
RES_POLY_SPACE         = 0.48    # poly.9, to other poly and to tap
RES_LICON_WIDTH        = 0.19    # licon.1b
RES_LICON_LENGTH       = 2.0     # licon.1c
RES_LICON_SPACE        = 0.35    # licon.2b
POLY_ENCLOSE_RES_LICON = 0.08    # licon.8a
NPC_ENCLOSE_RES        = 0.10    # licon.15; rpm.5 asks 0.095
RPM_ENCLOSE_RES        = 0.20    # rpm.3
RPM_WIDTH              = 1.27    # rpm.1a, urpm.1a

# ---------------------------------------------------------------------------
# mcon and met1
# ---------------------------------------------------------------------------
MCON_SIZE              = 0.17    # ct.1
MCON_SPACE             = 0.19    # ct.2
MET1_WIDTH             = 0.14    # m1.1
MET1_SPACE             = 0.14    # m1.2
MET1_ENCLOSE_MCON      = 0.06    # m1.5
MET1_AREA              = 0.083   # m1.6

# ---------------------------------------------------------------------------
# via, met2, via2, met3
# ---------------------------------------------------------------------------
VIA1_SIZE              = 0.15    # via.1a
VIA1_SPACE             = 0.17    # via.2
MET1_ENCLOSE_VIA1      = 0.085   # via.5a
MET2_WIDTH             = 0.14    # m2.1
MET2_SPACE             = 0.14    # m2.2
MET2_ENCLOSE_VIA1      = 0.085   # m2.5
MET2_AREA              = 0.0676  # m2.6
VIA2_SIZE              = 0.20    # via2.1a
VIA2_SPACE             = 0.20    # via2.2
MET2_ENCLOSE_VIA2      = 0.085   # via2.4a
MET3_WIDTH             = 0.30    # m3.1
MET3_SPACE             = 0.30    # m3.2
MET3_ENCLOSE_VIA2      = 0.065   # m3.4
MET3_AREA              = 0.24    # m3.6

# ---------------------------------------------------------------------------
# via3, met4 and the MIM capacitor (capm between met3 and met4)
# ---------------------------------------------------------------------------
VIA3_SIZE              = 0.20    # via3.1a
VIA3_SPACE             = 0.20    # via3.2
MET3_ENCLOSE_VIA3      = 0.06    # via3.4
MET3_ENCLOSE_VIA3_ADJ  = 0.09    # via3.5, two adjacent sides
MET4_ENCLOSE_VIA3      = 0.065   # m4.3
MET4_WIDTH             = 0.30    # m4.1
MET4_SPACE             = 0.30    # m4.2
MET4_AREA              = 0.24    # m4.4a
CAPM_WIDTH             = 1.0     # capm.1
CAPM_SPACE             = 0.84    # capm.2a
MIM_BOTTOM_SPACE       = 1.2     # capm.2b, bottom plate to bottom plate
MET3_ENCLOSE_CAPM      = 0.14    # capm.3
CAPM_ENCLOSE_VIA3      = 0.14    # capm.4
CAPM_VIA3_SPACE        = 0.14    # capm.5
CAPM_MAX_SIDE          = 40.0    # capm.6 as sky130A.lydrc codes it; none in sky130A_mr.drc or Magic
CAPM_VIA2_SPACE        = 0.14    # capm.8
CAPM_MET3_SPACE        = 1.34    # capm.11, Magic's value; the KLayout deck has 0.5


# ---------------------------------------------------------------------------
# 5 V devices under the thick-oxide marker (hvi)
# ---------------------------------------------------------------------------
POLY_WIDTH             = 0.15    # poly.1a
POLY_SPACE             = 0.21    # poly.2
POLY_DIFF_SPACE        = 0.075   # poly.4
POLY_TAP_SPACE         = 0.055   # poly.5
DIFF_EXTEND_GATE       = 0.25    # poly.7
POLY_EXTEND_GATE       = 0.13    # poly.8
MV_GATE_LENGTH         = 0.50    # poly.13
MV_DIFF_WIDTH          = 0.29    # difftap.14
MV_DIFF_SPACE          = 0.30    # difftap.15a
MV_NDIFF_PTAP_SPACE    = 0.37    # difftap.15b
NWELL_ENCLOSE_MV_PDIFF = 0.33    # difftap.17
NWELL_ENCLOSE_MV_NTAP  = 0.33    # difftap.19
HVI_WIDTH              = 0.60    # hvi.1
HVI_SPACE              = 0.70    # hvi.2a
HVI_ENCLOSE_DIFF       = 0.185   # the margin Magic grows hvi by around MV diffusion
LICON_GATE_SPACE       = 0.055   # licon.11
POLY_ENCLOSE_LICON     = 0.08    # licon.8a
POLY_LICON_DIFF_SPACE  = 0.235   # licon.14 with psd.5a, as Magic codes it
NPC_ENCLOSE_LICON      = 0.10    # licon.15
NPC_WIDTH              = 0.27    # npc.1
NPC_DIFF_LICON_SPACE   = 0.09    # licon.4
VIA1_LANDING           = 0.32    # via1 with via.5a and m2.5 on every side
TAP_REACH              = 15.0    # LU.2, LU.3: diffusion to the nearest tap of its well


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)
