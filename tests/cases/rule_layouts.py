# =============================================================================
# rule_layouts.py    typed-out rule test layouts, written at test time
# =============================================================================

import klayout.db as db

ACTIV     = (1, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)


# -----------------------------------------------------------------------------
# Pieces
# -----------------------------------------------------------------------------

def tie(x, y, contact=True):
    """ptap of 0.78 um with one contact, lower left corner at (x, y)."""
    shapes = [(ACTIV, (x, y, x + 0.78, y + 0.78)), (PSD, (x - 0.03, y - 0.03, x + 0.81, y + 0.81))]
    if contact:
        shapes.append((CONT, (x + 0.31, y + 0.31, x + 0.47, y + 0.47)))
    return shapes


def n_active(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def pair(layer, wide, gap, run):
    """A line of width wide and one of 0.2 um beside it over run, gap apart."""
    return [(layer, (0, 0, run, wide)), (layer, (0, wide + gap, run, wide + gap + 0.2))]


# -----------------------------------------------------------------------------
# Cases: shapes and the expected figures
# -----------------------------------------------------------------------------

CASES = {
    # N+ reaches 13 um from the tie along x
    "tie_near": (tie(0, 0) + n_active(1.78, 0, 13.78, 0.78), {"tie_distance_um": 13.0}),
    "tie_far": (tie(0, 0) + n_active(1.78, 0, 25.78, 0.78), {"tie_distance_um": 25.0}),
    # far corner of a 12 x 9 um block, 3-4-5 from the tie corner
    "tie_diagonal": (tie(-0.78, -0.78) + n_active(1, 1, 12, 9), {"tie_distance_um": 15.0}),
    # a tie without a contact, or inside NWell, does not count
    "tie_uncontacted": (tie(0, 0, contact=False) + tie(-30, 0) + n_active(1.78, 0, 3.78, 0.78),
                        {"tie_distance_um": 33.0}),
    "tie_in_well": (tie(0, 0) + [(NWELL, (-1, -1, 2, 2))] + tie(-20, 0) + n_active(3, 0, 5, 0.78),
                    {"tie_distance_um": 24.22}),
    # N+ inside NWell is an ntap and needs no tie
    "tie_ntap_only": (n_active(0, 0, 1, 1) + [(NWELL, (-1, -1, 2, 2))], {"tie_distance_um": 0.0}),

    "metal1_wide_ok": (pair(METAL1, 0.4, 0.22, 5), {"spacing_violations": 0}),
    "metal1_wide_close": (pair(METAL1, 0.4, 0.20, 5), {"spacing_violations": 1, "spacing_violations.M1.e": 1}),
    "metal1_narrow_close": (pair(METAL1, 0.3, 0.20, 5), {"spacing_violations": 0}),
    "metal1_short_run": (pair(METAL1, 0.4, 0.20, 0.9), {"spacing_violations": 0}),
    "metal1_huge_ok": (pair(METAL1, 12, 0.60, 12), {"spacing_violations": 0}),
    "metal1_huge_close": (pair(METAL1, 12, 0.50, 12), {"spacing_violations": 1, "spacing_violations.M1.f": 1}),
    "metal3_wide_ok": (pair(METAL3, 0.4, 0.24, 5), {"spacing_violations": 0}),
    "metal3_wide_close": (pair(METAL3, 0.4, 0.23, 5), {"spacing_violations": 1, "spacing_violations.M3.e": 1}),
    # two wide lines too close make one violation, not two
    "metal3_both_wide": ([(METAL3, (0, 0, 5, 0.5)), (METAL3, (0, 0.72, 5, 1.22))],
                         {"spacing_violations": 1}),
    "topmetal2_ok": ([(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 11, 60, 13))], {"spacing_violations": 0}),
    "topmetal2_close": ([(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 12))],
                        {"spacing_violations": 1, "spacing_violations.TM2.bR": 1}),
    "topmetal2_short_run": ([(TOPMETAL2, (0, 0, 40, 6)), (TOPMETAL2, (0, 10, 40, 12))],
                            {"spacing_violations": 0}),
}


def write(name, path):
    shapes, _ = CASES[name]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path
