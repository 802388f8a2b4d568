# ==============================================================================
# rule_cases.py : small drawn layouts with known latch-up and spacing answers
# ==============================================================================

# Each case is a list of rectangles (layer name, x1, y1, x2, y2 in um), drawn
# into the top cell TOP, and the figures it must give, each as (value, passed):
# a value in um, NONE where the figure must read "none" (a measured result
# with nothing to measure beside, such as no wide line), or UNMEASURED where
# the check cannot run. A spacing figure a case does not list must read
# "none" and pass; lu_b_max_um, where not listed, must be UNMEASURED (no N+).
# A latch-up figure may lie above its answer by the tolerance, never below:
# it is the radius at which the ties are seen to cover the N+.

TOP = "rule_case"
NONE = "none"
UNMEASURED = "not measured"
LU_TOLERANCE_UM = 0.05
GRID_TOLERANCE_UM = 0.0005   # half the database unit of the drawn cases

# (layer, datatype) as the kit's layer table gives them, kept apart from the
# module's own table so that a wrong number in either shows
LAYERS = {
    "Activ": (1, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Ind": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# a ptap (Activ under pSD) from (0, 0) to (2, 2); plain Activ is N+
TAP = [("Activ", 0, 0, 2, 2), ("pSD", -0.5, -0.5, 2.5, 2.5)]

CASES = {
    # ---------------------------------------------------------------- LU.b
    # N+ beside the tie: its far edge is 12 um from the tie
    "lu_beside": {
        "shapes": TAP + [("Activ", 12, 0, 14, 2)],
        "expect": {"lu_b_max_um": (12.0, True)},
    },
    # N+ on the diagonal: far corner (12, 12) to tie corner (2, 2), 10 * sqrt(2)
    "lu_diagonal": {
        "shapes": TAP + [("Activ", 10, 10, 12, 12)],
        "expect": {"lu_b_max_um": (14.1421, True)},
    },
    # far corner (14, 7) to tie corner (2, 2) at 22.6 degrees: 13 um, where
    # square sizing gives 12 um and octagon sizing 12.02 um
    "lu_slanted": {
        "shapes": TAP + [("Activ", 12, 5, 14, 7)],
        "expect": {"lu_b_max_um": (13.0, True)},
    },
    # near edge at 18 um in both; far edge just inside and just beyond 20 um
    "lu_just_inside": {
        "shapes": TAP + [("Activ", 20, 0, 21.9, 2)],
        "expect": {"lu_b_max_um": (19.9, True)},
    },
    "lu_just_over": {
        "shapes": TAP + [("Activ", 20, 0, 22.2, 2)],
        "expect": {"lu_b_max_um": (20.2, False)},
    },
    # N+ square in the middle of a 1 um wide tie ring: its farthest point is
    # its centre, 24 um from the ring's inner edge, not one of its corners
    "lu_ring": {
        "shapes": [("Activ", 0, 0, 50, 1), ("Activ", 0, 49, 50, 50),
                   ("Activ", 0, 0, 1, 50), ("Activ", 49, 0, 50, 50),
                   ("pSD", -0.5, -0.5, 50.5, 1.5), ("pSD", -0.5, 48.5, 50.5, 50.5),
                   ("pSD", -0.5, -0.5, 1.5, 50.5), ("pSD", 48.5, -0.5, 50.5, 50.5),
                   ("Activ", 20, 20, 30, 30)],
        "expect": {"lu_b_max_um": (24.0, False)},
    },
    # Activ in NWell, under PWell:block or under nSD:block is no N+ in PWell
    "lu_excluded_areas": {
        "shapes": TAP + [("Activ", 12, 0, 14, 2),
                         ("Activ", 60, 0, 62, 2), ("NWell", 59, -1, 63, 3),
                         ("Activ", 70, 0, 72, 2), ("PWell:block", 69, -1, 73, 3),
                         ("Activ", 80, 0, 82, 2), ("nSD:block", 79.5, -0.5, 82.5, 2.5)],
        "expect": {"lu_b_max_um": (12.0, True)},
    },
    # pSD Activ in NWell is no tie: the N+ ending at 42 um is 40 um from the
    # ptap, though 10 um from that p+ area
    "lu_pplus_in_nwell": {
        "shapes": TAP + [("Activ", 40, 0, 42, 2),
                         ("Activ", 30, 0, 32, 2), ("pSD", 29.5, -0.5, 32.5, 2.5),
                         ("NWell", 29, -1, 33, 3)],
        "expect": {"lu_b_max_um": (40.0, False)},
    },
    # two N+ areas at 15 and 8 um, in both orders: the worst is 15 um
    "lu_worst_first": {
        "shapes": TAP + [("Activ", 14, 0, 17, 2), ("Activ", 0, 6, 2, 10)],
        "expect": {"lu_b_max_um": (15.0, True)},
    },
    "lu_worst_last": {
        "shapes": TAP + [("Activ", 0, 6, 2, 10), ("Activ", 14, 0, 17, 2)],
        "expect": {"lu_b_max_um": (15.0, True)},
    },
    # no N+ at all: the distance cannot be measured
    "lu_no_nplus": {
        "shapes": TAP,
        "expect": {"lu_b_max_um": (UNMEASURED, False)},
    },
    # N+ without any tie breaks the rule
    "lu_no_tie": {
        "shapes": [("Activ", 12, 0, 14, 2)],
        "expect": {"lu_b_max_um": (NONE, False)},
    },

    # ---------------------------------------------------------------- spacing
    # Metal2 lines 0.5 um wide and 20 um long at 0.30 um and at 0.20 um
    "m2_wide_pass": {
        "shapes": [("Metal2", 0, 0, 20, 0.5), ("Metal2", 0, 0.8, 20, 1.3)],
        "expect": {"metal2_wide_space_min_um": (0.30, True)},
    },
    "m2_wide_fail": {
        "shapes": [("Metal2", 0, 0, 20, 0.5), ("Metal2", 0, 0.7, 20, 1.2)],
        "expect": {"metal2_wide_space_min_um": (0.20, False)},
    },
    # 0.20 um over a run of 0.8 um does not count; 0.30 um over 20 um does
    "m2_short_run": {
        "shapes": [("Metal2", 0, 0, 20, 0.5), ("Metal2", 19.2, 0.7, 39.2, 1.2),
                   ("Metal2", 0, -0.8, 20, -0.3)],
        "expect": {"metal2_wide_space_min_um": (0.30, True)},
    },
    # the run must exceed 1 um: a run of exactly 1 um does not count, 1.1 um does
    "m2_run_of_one": {
        "shapes": [("Metal2", 0, 0, 20, 0.5), ("Metal2", 19, 0.7, 39, 1.2)],
        "expect": {"metal2_wide_space_min_um": (NONE, True)},
    },
    "m2_run_above_one": {
        "shapes": [("Metal2", 0, 0, 20, 0.5), ("Metal2", 18.9, 0.7, 38.9, 1.2)],
        "expect": {"metal2_wide_space_min_um": (0.20, False)},
    },
    # lines exactly 0.39 um wide are not wide; 0.40 um lines are
    "m2_width_of_limit": {
        "shapes": [("Metal2", 0, 0, 20, 0.39), ("Metal2", 0, 0.59, 20, 0.98)],
        "expect": {"metal2_wide_space_min_um": (NONE, True)},
    },
    "m2_width_above_limit": {
        "shapes": [("Metal2", 0, 0, 20, 0.4), ("Metal2", 0, 0.6, 20, 1.0)],
        "expect": {"metal2_wide_space_min_um": (0.20, False)},
    },
    # 10.5 um wide lines over a 20 um run at 0.5 um: pass 0.24 um, fail 0.6 um
    "m2_wide10_fail": {
        "shapes": [("Metal2", 0, 0, 20, 10.5), ("Metal2", 0, 11, 20, 21.5)],
        "expect": {"metal2_wide_space_min_um": (0.50, True),
                   "metal2_wide10_space_min_um": (0.50, False)},
    },
    # the same over a 9 um run: the 0.6 um rule does not apply
    "m2_wide10_short_run": {
        "shapes": [("Metal2", 0, 0, 20, 10.5), ("Metal2", 11, 11, 31, 21.5)],
        "expect": {"metal2_wide_space_min_um": (0.50, True),
                   "metal2_wide10_space_min_um": (NONE, True)},
    },
    # a 0.2 um notch inside one shape is no space between shapes
    "m2_notch": {
        "shapes": [("Metal2", 0, 0, 20, 0.5), ("Metal2", 0, 0.7, 20, 1.2),
                   ("Metal2", 20, 0, 20.5, 1.2)],
        "expect": {"metal2_wide_space_min_um": (NONE, True)},
    },
    # a wide Metal3 line between neighbours at 0.26 and 0.30 um, in both orders
    "m3_worst_first": {
        "shapes": [("Metal3", 0, 1.26, 20, 1.46), ("Metal3", 0, 0, 20, 1),
                   ("Metal3", 0, -0.5, 20, -0.3)],
        "expect": {"metal3_wide_space_min_um": (0.26, True)},
    },
    "m3_worst_last": {
        "shapes": [("Metal3", 0, -0.5, 20, -0.3), ("Metal3", 0, 0, 20, 1),
                   ("Metal3", 0, 1.26, 20, 1.46)],
        "expect": {"metal3_wide_space_min_um": (0.26, True)},
    },
    # Metal1 lines 0.35 um wide at 0.20 um (fail 0.22 um) and at 0.25 um
    "m1_fail": {
        "shapes": [("Metal1", 0, 0, 5, 0.35), ("Metal1", 0, 0.55, 5, 0.9)],
        "expect": {"metal1_wide_space_min_um": (0.20, False)},
    },
    "m1_pass": {
        "shapes": [("Metal1", 0, 0, 5, 0.35), ("Metal1", 0, 0.6, 5, 0.95)],
        "expect": {"metal1_wide_space_min_um": (0.25, True)},
    },
    # Metal1 10.5 um wide lines over 20 um at 0.5 um fail 0.6 um
    "m1_wide10_fail": {
        "shapes": [("Metal1", 0, 0, 20, 10.5), ("Metal1", 0, 11, 20, 21.5)],
        "expect": {"metal1_wide_space_min_um": (0.50, True),
                   "metal1_wide10_space_min_um": (0.50, False)},
    },
    # TopMetal2 6 um lines at 4 um over a 60 um run fail 5 um; over 40 um the
    # rule does not apply
    "tm2_fail": {
        "shapes": [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 10, 60, 16)],
        "expect": {"topmetal2_wide_space_min_um": (4.0, False)},
    },
    "tm2_short_run": {
        "shapes": [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 20, 10, 80, 16)],
        "expect": {"topmetal2_wide_space_min_um": (NONE, True)},
    },
    # TopMetal2 under the inductor marker is no wide line but a neighbour
    "tm2_inductor_both": {
        "shapes": [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 10, 60, 16),
                   ("Ind", -1, -1, 61, 17)],
        "expect": {"topmetal2_wide_space_min_um": (NONE, True)},
    },
    "tm2_inductor_one": {
        "shapes": [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 10, 60, 16),
                   ("Ind", -1, 9, 61, 17)],
        "expect": {"topmetal2_wide_space_min_um": (4.0, False)},
    },
    # one gap a layer, each different: a swapped layer number shows
    "layer_map": {
        "shapes": [("Metal1", 0, 0, 5, 0.35), ("Metal1", 0, 0.6, 5, 0.95),
                   ("Metal2", 0, 10, 20, 10.5), ("Metal2", 0, 10.8, 20, 11.3),
                   ("Metal3", 0, 20, 20, 20.5), ("Metal3", 0, 20.81, 20, 21.31),
                   ("Metal4", 0, 30, 20, 30.5), ("Metal4", 0, 30.82, 20, 31.32),
                   ("Metal5", 0, 40, 20, 40.5), ("Metal5", 0, 40.83, 20, 41.33),
                   ("TopMetal2", 0, 100, 60, 106), ("TopMetal2", 0, 111.5, 60, 117.5)],
        "expect": {"metal1_wide_space_min_um": (0.25, True),
                   "metal2_wide_space_min_um": (0.30, True),
                   "metal3_wide_space_min_um": (0.31, True),
                   "metal4_wide_space_min_um": (0.32, True),
                   "metal5_wide_space_min_um": (0.33, True),
                   "topmetal2_wide_space_min_um": (5.5, True)},
    },
}
