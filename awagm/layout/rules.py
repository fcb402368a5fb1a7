# ----------------------------------------------------------------------------
# rules.py    sky130A layers and the design rules the generators use
# ----------------------------------------------------------------------------
# Layer numbers are those of the kit's KLayout technology (sky130A.lyt) and
# rule names those of its DRC deck and Magic technology file. Lengths in um.

import math

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

NWELL      = (64, 20)
DIFF       = (65, 20)
TAP        = (65, 44)
POLY       = (66, 20)
LICON      = (66, 44)
LI         = (67, 20)
MCON       = (67, 44)
MET1       = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN   = (68, 16)
VIA        = (68, 44)
MET2       = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN   = (69, 16)
NSDM       = (93, 44)
PSDM       = (94, 20)
NPC        = (95, 20)
LVTN       = (125, 44)

GRID = 0.005

# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

DIFF_SPACE          = 0.27    # difftap.3
POLY_WIDTH          = 0.15    # poly.1a
POLY_SPACE          = 0.21    # poly.2
POLY_ENDCAP         = 0.13    # poly.8
POLY_TO_DIFF        = 0.075   # poly.4
NWELL_WIDTH         = 0.84    # nwell.1
NWELL_ENCLOSE_PDIFF = 0.18    # difftap.8
NWELL_ENCLOSE_NTAP  = 0.18    # difftap.10
NWELL_TO_NDIFF      = 0.34    # difftap.9
IMPLANT_ENCLOSE     = 0.125   # nsd.5a, psd.5a
IMPLANT_WIDTH       = 0.38    # nsd.1, psd.1
LVTN_ENCLOSE_GATE   = 0.18    # lvtn.4b
LVTN_TO_FET         = 0.36    # lvtn.3a
NPC_ENCLOSE_LICON   = 0.10    # licon.15

# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

LICON_SIZE          = 0.17    # licon.1
LICON_SPACE         = 0.17    # licon.2
LICON_DIFF_END      = 0.06    # licon.5c
LICON_TAP_END       = 0.12    # licon.7
LICON_POLY_ENCLOSE  = 0.05    # licon.8
LICON_POLY_END      = 0.08    # licon.8a
LICON_TO_GATE       = 0.055   # licon.11
POLY_LICON_TO_DIFF  = 0.19    # licon.14
LI_WIDTH            = 0.17    # li.1
LI_SPACE            = 0.17    # li.3
LI_LICON_END        = 0.08    # li.5
MCON_SIZE           = 0.17    # ct.1
MCON_SPACE          = 0.19    # ct.2
MET1_MCON_ENCLOSE   = 0.03    # m1.4
MET1_MCON_END       = 0.06    # m1.5

# ----------------------------------------------------------------------------
# Metals
# ----------------------------------------------------------------------------

MET1_WIDTH          = 0.14    # m1.1
MET1_SPACE          = 0.14    # m1.2
MET1_AREA           = 0.083   # m1.6
VIA_SIZE            = 0.15    # via.1a
VIA_SPACE           = 0.17    # via.2
MET1_VIA_ENCLOSE    = 0.055   # via.4a
MET1_VIA_END        = 0.085   # via.5a
MET2_WIDTH          = 0.14    # m2.1
MET2_SPACE          = 0.14    # m2.2
MET2_AREA           = 0.0676  # m2.6
MET2_VIA_ENCLOSE    = 0.055   # m2.4
MET2_VIA_END        = 0.085   # m2.5

# ----------------------------------------------------------------------------
# Generator dimensions
# ----------------------------------------------------------------------------

DBU                 = 0.001   # layout database unit
STRAP_OVERLAP       = 0.05    # strap onto rail and bus
RAIL_MARGIN         = 0.04    # met1 rail around li
NWELL_OVER_TAP      = 0.10    # extra n-well above tap
TRACK_OVERHANG      = 0.20    # track past its end stubs
TRACK_INSET         = 0.20    # pin track from left edge
PIN_LENGTH          = 0.50    # signal pin length
SUPPLY_PIN_LENGTH   = 1.00    # supply pin length
EXTENT_BELOW_VSS    = 0.20    # extent under VSS rail
STUB_STEP           = 0.05    # stub place step

# ----------------------------------------------------------------------------
# Grid arithmetic and rule checks
# ----------------------------------------------------------------------------


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def whole_steps(span, step):
    """Whole steps in a span."""
    # Add a small margin before the floor, because a span that is an exact
    # multiple of the step, such as 0.15 / 0.05, comes out just under it.
    return int(math.floor(span / step + 1e-9))


def require(value, least, rule, what):
    """Raise when a dimension the generators draw falls short of a rule."""
    if round(value, 6) < round(least, 6):
        raise ValueError(f"{what} of {round(value, 6)} falls short of {rule}, which asks for {least}")
