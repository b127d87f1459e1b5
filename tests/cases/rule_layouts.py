"""Writes the small GDS cases of tests/test_layout_rules.py into a folder. The GDS files are generated, never committed."""

import sys
from pathlib import Path

import klayout.db as db

from scripts.layout_rules import LAYERS

DBU = 0.001


def um(value):
    return int(round(value / DBU))


def box(x0, y0, x1, y1):
    return db.Box(um(x0), um(y0), um(x1), um(y1))


# BASE
# One contacted N+ area beside its tie, and a narrow line on every metal, so that each
# case holds every layer and changes one thing only.
BASE = [
    ("Activ", box(0, 0, 2, 2)),
    ("Activ", box(3, 0, 5, 2)),
    ("pSD", box(2.7, -0.3, 5.3, 2.3)),
    ("Cont", box(3.9, 0.9, 4.06, 1.06)),
    ("NWell", box(-20, 40, -10, 50)),
    *((metal, box(-20, -20, -19.8, -15)) for metal in
      ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")),
]


def tie_case(distance, low=0.5):
    """N+ strip whose far end lies the distance to the right of the base tie's edge."""
    return [("Activ", box(6, low, 5 + distance, low + 1))]


def wide_case(metal, width, run, space, neighbour=0.2):
    """A line of the width beside a narrow neighbour at the space, both the run long."""
    return [
        (metal, box(100, 0, 100 + width, run)),
        (metal, box(100 + width + space, 0, 100 + width + space + neighbour, run)),
    ]


CASES = {
    # LU.B
    "tie_near": tie_case(10),
    "tie_at_limit": tie_case(20),
    "tie_past_limit": tie_case(20.005),
    "tie_in_well": tie_case(40) + [("NWell", box(5.5, -1, 50, 3))],
    "ties_far_above": tie_case(12, low=2.5) + tie_case(16, low=-1.5),
    "ties_far_below": tie_case(16, low=2.5) + tie_case(12, low=-1.5),
    # METAL1, wider than 0.3 um over a run above 1 um
    "m1_space_ok": wide_case("Metal1", 0.5, 2, 0.22),
    "m1_space_short": wide_case("Metal1", 0.5, 2, 0.215),
    "m1_closer_right": wide_case("Metal1", 0.5, 2, 0.23) + [("Metal1", box(99.75, 0, 99.55, 2))],
    "m1_closer_left": wide_case("Metal1", 0.5, 2, 0.25) + [("Metal1", box(99.77, 0, 99.57, 2))],
    "m1_width_at_limit": wide_case("Metal1", 0.3, 2, 0.2),
    "m1_width_past_limit": wide_case("Metal1", 0.305, 2, 0.2),
    "m1_run_at_limit": wide_case("Metal1", 0.5, 1.0, 0.2),
    "m1_run_past_limit": wide_case("Metal1", 0.5, 1.005, 0.2),
    # METAL1, wider than 10 um over a run above 10 um
    "m1_wide_ok": wide_case("Metal1", 12, 12, 0.6),
    "m1_wide_short": wide_case("Metal1", 12, 12, 0.595),
    "m1_wide_run_at_limit": wide_case("Metal1", 12, 10, 0.3),
    "m1_wide_width_at_limit": wide_case("Metal1", 10, 12, 0.3),
    # METAL2 TO METAL5, wider than 0.39 um over a run above 1 um
    **{f"{metal.lower()}_space_ok": wide_case(metal, 0.5, 2, 0.24) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")},
    **{f"{metal.lower()}_space_short": wide_case(metal, 0.5, 2, 0.235) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")},
    "metal2_width_at_limit": wide_case("Metal2", 0.39, 2, 0.22),
    "metal2_width_past_limit": wide_case("Metal2", 0.395, 2, 0.22),
    "metal3_run_at_limit": wide_case("Metal3", 0.5, 1.0, 0.22),
    "metal3_run_past_limit": wide_case("Metal3", 0.5, 1.005, 0.22),
    "metal5_wide_ok": wide_case("Metal5", 20, 20, 0.6),
    "metal5_wide_short": wide_case("Metal5", 20, 20, 0.595),
    # TOPMETAL2, wider than 5 um over a run above 50 um
    "tm2_ok": wide_case("TopMetal2", 6, 60, 5, neighbour=2),
    "tm2_short": wide_case("TopMetal2", 6, 60, 4.995, neighbour=2),
    "tm2_width_at_limit": wide_case("TopMetal2", 5, 60, 3, neighbour=2),
    "tm2_run_at_limit": wide_case("TopMetal2", 6, 50, 3, neighbour=2),
    "tm2_run_past_limit": wide_case("TopMetal2", 6, 50.005, 3, neighbour=2),
}


def write(name, shapes, folder, leave_out=()):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    for layer_name, shape in [item for item in BASE if item[0] not in leave_out] + shapes:
        layer, datatype = LAYERS[layer_name]
        top.shapes(layout.layer(layer, datatype)).insert(shape)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def write_all(folder):
    paths = {name: write(name, shapes, folder) for name, shapes in CASES.items()}
    paths["no_metal3"] = write("no_metal3", [], folder, leave_out=("Metal3",))
    paths["no_nplus"] = write("no_nplus", [], folder, leave_out=("Activ",))
    paths["tie_uncontacted"] = write("tie_uncontacted", [("Cont", box(-40, -40, -39.84, -39.84))], folder,
                                     leave_out=("Cont",))
    return paths


if __name__ == "__main__":
    for path in write_all(sys.argv[1] if len(sys.argv) > 1 else ".").values():
        print(path)
