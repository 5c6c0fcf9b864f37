"""Row template"""

# Every length is in micrometres. The layout code works on the 5 nm grid in
# integer nanometres, through nm().

GRID = 0.005

# row and site
ROW_HEIGHT = 3.36
SITE_NAME = "EmberSite"
SITE_WIDTH = 0.48

# horizontal Metal1 tracks at y = 0.42 k, tracks 0 and 8 lie under the rails
M1_PITCH = 0.42
M1_TRACKS = 8
SIGNAL_TRACKS = range(1, M1_TRACKS)

# vertical Metal2 tracks at x = 0.24 + 0.48 k
M2_PITCH = SITE_WIDTH
M2_OFFSET = 0.24

# Metal1 rails, VSS centred on y = 0 and VDD on y = ROW_HEIGHT
RAIL_WIDTH = 0.26

# NWell spans the upper part of the row and overhangs the cell on three sides
NWELL_Y = 1.47
NWELL_OVERHANG = 0.24

# pSD covers the NWell part of the row from NWELL_Y, stops exactly at the
# cell sides and runs PSD_TOP_OVERHANG past the row top, over the shared VDD
# rail. The pSD of two rows that share that rail then overlaps by twice the
# overhang, so that cells whose sides meet only at a corner across the rail
# join in a step at least pSD.a (0.31) tall, never at a point (pSD.a and
# pSD.b). The overhang stops pSD.d1 (0.03) short of the N+ tie of a tap in
# the other row, which ends 0.30 below the rail centre (PMOS_TOP).
PSD_Y = NWELL_Y
PSD_SIDE_OVERHANG = 0.0
PSD_TOP_OVERHANG = 0.19

# device bands, from the kit's rules: NW.c and NW.d keep 0.31 from NWELL_Y,
# pSD.i keeps a PFET gate 0.30 below the pSD top, and Gat.b (0.18 over two
# mirrored rows) keeps a gate end cap 0.09 inside the row
NMOS_BOTTOM = 0.28
NMOS_TOP = NWELL_Y - 0.31
PMOS_BOTTOM = NWELL_Y + 0.31
PMOS_TOP = ROW_HEIGHT - 0.30

# what every row cell keeps from its left and right sides, so that any two
# cells abut: half of Act.b for Activ, half of Gat.b for GatPoly, half of
# M1.e for Metal1 other than the rails
ACTIV_SIDE = 0.105
POLY_SIDE = 0.09
METAL1_SIDE = 0.11

# the tap's ties keep Act.b from the sides whatever the neighbour draws there
TIE_SIDE = 0.24

# Via1 landing on a pin: V1.a via with V1.c on two sides and V1.c1 on the
# ends; V1.b between two vias
VIA1_SIZE = 0.19
VIA1_SPACE = 0.22
VIA1_ENCLOSURE = 0.01
VIA1_END_ENCLOSURE = 0.05
PIN_CROSSINGS = 2

# Taps. tapcell -distance D places a checkerboard: taps D apart in the first
# and last rows and 2 D apart in the inner rows, with ember_tap as endcap at
# both row ends.
TAP_CELL = "ember_tap"
TAP_PITCH = 30.72
TAPCELL_DISTANCE = TAP_PITCH / 2
LU_B_LIMIT = 20.0


def nm(value):
    """A length in micrometres as integer nanometres on the 5 nm grid."""
    count = round(value / GRID)
    if abs(count * GRID - value) > 1e-9:
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return count * 5


def m1_track_y(index):
    return index * M1_PITCH


def m2_track_x(index):
    return M2_OFFSET + index * M2_PITCH


def m2_tracks_in(width):
    """x of every Metal2 track that lies inside a cell of this width."""
    count = round(width / M2_PITCH)
    return [m2_track_x(k) for k in range(count)]


def sites(width):
    count = round(width / SITE_WIDTH)
    if abs(count * SITE_WIDTH - width) > 1e-9:
        raise ValueError(f"width {width} um is not a whole number of sites")
    return count


def tie_distance_limit(pitch=TAP_PITCH, tap_width=2 * SITE_WIDTH):
    """Largest distance along a row from N+ Activ to the nearest tie Activ."""
    tie_width = tap_width - 2 * TIE_SIDE
    return (pitch - tie_width) / 2
