"""SKY130 rules and the zuni_dh template, in um. Keys are the kit's rule names."""

RULES = {
    # poly
    "poly.1a": 0.150,     # gate length, minimum
    "poly.2": 0.210,      # poly spacing
    "poly.4": 0.075,      # poly on field to diffusion
    "poly.7": 0.250,      # diffusion past the gate
    "poly.8": 0.130,      # gate endcap past diffusion

    # diffusion and tap
    "difftap.1": 0.150,   # diffusion or tap width
    "difftap.3": 0.270,   # diffusion spacing
    "difftap.8": 0.180,   # n-well enclosure of P+ diffusion
    "difftap.9": 0.340,   # N+ diffusion to n-well
    "difftap.10": 0.180,  # n-well enclosure of N+ tap
    "difftap.11": 0.130,  # P+ tap to n-well

    # n-well
    "nwell.1": 0.840,     # width
    "nwell.2a": 1.270,    # spacing

    # local contact
    "licon.1": 0.170,     # size
    "licon.2": 0.170,     # spacing
    "licon.5a": 0.040,    # diffusion enclosure
    "licon.5c": 0.060,    # diffusion enclosure, one direction
    "licon.7": 0.120,     # tap enclosure, one direction
    "licon.8": 0.050,     # poly enclosure
    "licon.8a": 0.080,    # poly enclosure, one direction
    "licon.11": 0.055,    # diffusion contact to gate
    "licon.14": 0.190,    # poly contact to diffusion
    "licon.15": 0.100,    # NPC enclosure of poly contact

    # local interconnect
    "li.1": 0.170,        # width
    "li.3": 0.170,        # spacing
    "li.5": 0.080,        # enclosure of licon, one direction

    # mcon and met1
    "ct.1": 0.170,        # mcon size
    "ct.2": 0.190,        # mcon spacing
    "met1.1": 0.140,      # width
    "met1.2": 0.140,      # spacing
    "met1.4": 0.030,      # enclosure of mcon
    "met1.5": 0.060,      # enclosure of mcon, one direction

    # implants
    "nsd.1": 0.380,       # N+ implant width
    "nsd.2": 0.380,       # N+ implant spacing
    "nsd.5a": 0.125,      # N+ implant enclosure of diffusion or tap
    "psd.1": 0.380,
    "psd.2": 0.380,
    "psd.5a": 0.125,
    "nsd.10b": 0.07011,   # N+ tap area, um2
    "psd.10b": 0.07011,   # P+ tap area, um2
    "lvtn.1a": 0.380,     # LVTN width
    "lvtn.2": 0.380,      # LVTN spacing
    "lvtn.3a": 0.180,     # LVTN to a gate that is not lvt
    "lvtn.3b": 0.235,     # the same in the gate's S/D direction (Magic's edge rule)
    "lvtn.13": 0.265,     # LVTN area, um2
    "lvtn.4b": 0.180,     # LVTN enclosure of lvt gate

    # devices
    "nfet_01v8_lvt.wmin": 0.420,   # no model bin below this width
    "pfet_01v8.wmin": 0.420,
    "nfet_01v8.wmin": 0.420,
}

# Template of the double-height cell, lower half; the upper half is its mirror
# about y = CELL_HEIGHT / 2.
SITE_WIDTH = 0.460
CELL_HEIGHT = 5.440
ROW_HEIGHT = 2.720
MAX_WIDTH = 13.300         # free space between the block's checkerboard taps
TRACK_X0 = 0.230
TRACK_Y0 = 0.170
TRACK_PITCH_Y = 0.340

RAIL_HALF_WIDTH = 0.240    # met1 rails, 0.48 um wide
LI_RAIL_HALF_WIDTH = 0.085

NMOS_BOTTOM = 0.235        # N diffusion starts here above the VGND rail
NMOS_TOP_LIMIT = 0.890     # NSDM band edge less nsd.5a
PMOS_BOTTOM = 1.485        # P diffusion starts here below the VPWR rail
POLY_CONTACT_Y = (1.075, 1.245)
KIT_WELL_EDGE = 1.305      # the kit's n-well starts here
LVTN_TOP = 1.065           # the tallest NMOS strip plus lvtn.4b, in every cell alike

NSDM_BAND = (-0.190, 1.015)
NPC_BAND = (0.975, 1.345)
PSDM_BAND = (1.355, 4.085)        # one band across the middle
PTAP_PSDM = (0.190, 0.975)        # under a p-tap column, as the kit's tap cell
WELL_BAND = (1.305, 4.135)
WELL_OVERHANG = 0.190              # a kit cell's n-well past its own boundary
ISLAND_EDGE_MIN = RULES["nwell.2a"] + WELL_OVERHANG   # 1.46
DIFF_EDGE_MIN = RULES["difftap.3"] / 2                # diffusion to the cell's side edge
