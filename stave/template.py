"""The slice template: every number that a slice is drawn to, in um.

A slice is a whole number of BoostSite sites wide and TRACKS tracks high. Its origin is the
lower left corner. Tracks run at y = j * TRACK; the routing grid of a slice has its columns at
x = EDGE + k * COLUMN and its rows on the tracks.
"""

GRID = 0.005

# site and tracks
TRACK = 0.42
TRACKS = 18
HEIGHT = round(TRACKS * TRACK, 3)
SITE = "BoostSite"
SITE_WIDTH = 0.48
SYMMETRY = ("X", "Y")

# device and routing columns
COLUMN = 0.42
EDGE = 0.33

# ground rails on Metal1, centred on both outer edges
VSS_RAIL_HALF = 0.15

# NWell band on VDDP and the pSD band over the pMOS row, as offsets from the lower and upper edge
NWELL_OFFSET = 3.07
PSD_OFFSET = 3.07

# device rows
NMOS_OFFSET = 1.10
NMOS_MAX = 1.60
FINGER_LIMITS = (1.60, 1.30, 1.00)
PMOS_CENTRE = HEIGHT / 2
PMOS_MAX = 0.60
MIN_WIDTH = 0.15
CONTACT_ACTIVE = 0.30

# tracks that gate contacts may take; the inner track of each nMOS row is the one next to the pMOS row
GATE_TRACKS = {"lower": (2, 6, 7), "pmos": (8, 10, 7, 11), "upper": (11, 12, 16)}

# Metal3 rails, each on its own track
RAIL_TRACKS = {"PHI_B": 6, "VSSP": 7, "VDDP": 9, "PHI": 10, "VDD": 12}
RAIL_WIDTH = 0.20

# data pins on Metal2: the tracks that an input and an output pin span
INPUT_TRACKS = (15, 16)
OUTPUT_TRACKS = (2, 3)
PIN_END = 0.155

# tracks next to the ground rails, where a Via1 landing would come too close to the rail
RAIL_NEIGHBOURS = (1, TRACKS - 1)

# reserved Metal4: the phi/phi_b pair of slice_clkstrap and the supply straps of slice_end, each by its
# centre and width. Straps wider than 0.39 um need 0.24 um to the next metal (Mn.e), so each keeps half of
# that from every side of its slice. A strap therefore stops short of the top and bottom edge, and the
# place step joins the straps of a column across the rows.
METAL4_WIDTH = 0.40
METAL4_SPACE = 0.24
STRAP_END = 0.12

# the clock pair is wide, because it carries the reactive current of every gate in the column
CLOCK_STRAP_SITES = 7
CLOCK_STRAP_WIDTH = 1.20
CLOCK_STRAP_X = {"PHI": 0.92, "PHI_B": 2.44}

# VDDP and VSSP carry the ratioed current of every gate in the row while PHI is low, so they are three
# times as wide as VDD and VSS and join their rails by three vias
SUPPLY_STRAP_SITES = 9
SUPPLY_STRAPS = {"VDDP": (0.72, 1.20), "VSSP": (2.16, 1.20), "VDD": (3.20, 0.40), "VSS": (3.84, 0.40)}
VIA_SPACE = 0.22

# the VSS strap's via stacks down to the Metal1 rails: via centres above the lower edge, mirrored at the upper
GROUND_VIAS = (0.35, 0.76)
STACK_HALF = 0.20

# slice_tap
TAP_SITES = 3
NTAP_WIDTH = 0.96
NTAP_HEIGHT = 0.50
PTAP_WIDTH = 0.90
PTAP_HEIGHT = 0.30
PTAP_CENTRE = 0.50
PTAP_PSD_OFFSET = 0.16

# entry section of boost_s2d: a VDDP tie ends the NWell band beside the Boost part, and the inverter's pMOS
# has its own NWell on VDD, with a gap on both sides and a short band out to the cell edge (NW.b1, NW.c,
# NW.e and NW.a)
WELL_GAP = 1.80
WELL_ENCLOSURE = 0.31
TIE_ENCLOSURE = 0.24
TIE_SIDE = 0.40
NWELL_MIN = 0.62
# the pMOS's own pSD reaches 0.30 past its Activ, and the N+ tie must keep 0.03 from it (pSD.d1)
TIE_SPACE = 0.36

# device drawing, from the kit's rules
GATE_HALF = 0.065
POLY_EXTENSION = 0.18
POLY_SPACE = 0.18
POLY_ACTIVE_SPACE = 0.07
POLY_PAD_HALF = 0.15
CONTACT_REACH = 0.15
IMPLANT_ENCLOSURE = 0.18
STRIP_INSET = 0.02

# wiring: a Via1 landing is taller than wide, and a Via2 landing is long enough for the Metal2 area rule
METAL1_HALF = 0.08
METAL1_SPACE = 0.18
METAL1_MIN_LENGTH = 0.58
METAL2_WIDTH = 0.20
VIA_HALF = 0.095
VIA1_LANDING = (0.21, 0.29)
VIA2_LANDING = (0.20, 0.31)
TAP_METAL_HALF = 0.37


def track_y(track):
    return round(track * TRACK, 3)


def column_x(column):
    return round(EDGE + column * COLUMN, 3)


def sites_for(width):
    """The number of sites that holds a width."""
    count = int(width / SITE_WIDTH - 1e-9) + 1
    return max(count, 1)
