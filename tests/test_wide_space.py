"""Wide-metal spacing (M1.e, M1.f, Mn.e, Mn.f) of the drawn cells, by layout/wide_space.drc.

signoff's drc runs the kit's KLayout deck, which misses two wide lines facing each other
(layout/wide_space.drc says how), so this check stands in for those rules. The first tests run
it on shapes drawn here, with a known answer; the last runs it on both drawn cells.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "wide_space.drc"
RULES = [f"M{n}.{rule}" for n in range(1, 6) for rule in "ef"]
LAYERS = {"M2": 10, "M5": 67}


def wide_space(gds):
    """Each rule's places, as {rule: [(x, y), ...]}; fails on any line it cannot read."""
    run = subprocess.run(["klayout", "-b", "-r", str(SCRIPT), "-rd", f"input={gds}"],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    places, counts, rule = {}, {}, None
    for line in run.stdout.splitlines():
        if m := re.fullmatch(r"(M\d\.[ef]) (\d+)", line):
            rule = m[1]
            places[rule] = []
            counts[rule] = int(m[2])
        elif m := re.fullmatch(r"  at (-?[\d.]+) (-?[\d.]+)", line):
            places[rule].append((float(m[1]), float(m[2])))
        else:
            raise AssertionError(f"unread line from {SCRIPT.name}: {line!r}")
    assert sorted(places) == sorted(RULES), f"rules printed: {sorted(places)}"
    assert all(len(places[rule]) == counts[rule] for rule in RULES), f"counts {counts} against places {places}"
    return places


def draw(path, boxes):
    """A GDS with one top cell holding boxes (layer, x1, y1, x2, y2) in um."""
    code = ("import klayout.db as db, sys\n"
            "ly = db.Layout(); ly.dbu = 0.001; top = ly.create_cell('case')\n"
            f"for layer, *box in {boxes!r}:\n"
            "    top.shapes(ly.layer(layer, 0)).insert(db.DBox(*box))\n"
            "ly.write(sys.argv[1])\n")
    subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), "-c", code, str(path)], check=True)


@pytest.mark.parametrize("gap, found", [(0.4, 1), (0.6, 0)])
def test_wide_plates_need_their_space(tmp_path, gap, found):
    # two 30 um Metal5 plates over a 30 um run, as two stacked MIM capacitors have
    m5 = LAYERS["M5"]
    draw(tmp_path / "case.gds", [(m5, 0, 0, 30, 30), (m5, 0, 30 + gap, 30, 60 + gap)])
    places = wide_space(tmp_path / "case.gds")
    assert len(places["M5.f"]) == found
    assert all(not places[rule] for rule in RULES if rule not in ("M5.e", "M5.f"))


def test_a_narrow_line_beside_a_wide_one(tmp_path):
    # a 0.2 um Metal2 line 0.22 um from a 0.5 um one over 2 um: M2.e wants 0.24
    m2 = LAYERS["M2"]
    draw(tmp_path / "case.gds", [(m2, 0, 0, 2, 0.5), (m2, 0, 0.72, 2, 0.92)])
    places = wide_space(tmp_path / "case.gds")
    assert [len(places[rule]) for rule in RULES] == [1 if rule == "M2.e" else 0 for rule in RULES]


def test_two_wide_lines(tmp_path):
    # two 0.5 um Metal2 lines 0.22 um apart over 2 um, a pair that the kit's deck passes
    m2 = LAYERS["M2"]
    draw(tmp_path / "case.gds", [(m2, 0, 0, 2, 0.5), (m2, 0, 0.72, 2, 1.22)])
    places = wide_space(tmp_path / "case.gds")
    assert [len(places[rule]) for rule in RULES] == [1 if rule == "M2.e" else 0 for rule in RULES]


def test_narrow_lines_are_not_held_to_it(tmp_path):
    # two 0.2 um Metal2 lines 0.22 um apart keep only the ordinary space
    m2 = LAYERS["M2"]
    draw(tmp_path / "case.gds", [(m2, 0, 0, 2, 0.2), (m2, 0, 0.42, 2, 0.62)])
    assert not any(wide_space(tmp_path / "case.gds").values())


@pytest.mark.parametrize("cell", ["tia", "replica"])
def test_drawn_cells_keep_wide_metal_spacing(cell):
    subprocess.run(["make", "-s", f"build/layout/{cell}.gds"], cwd=ROOT, check=True, timeout=600)
    places = wide_space(ROOT / "build" / "layout" / f"{cell}.gds")
    assert not any(places.values()), {rule: found for rule, found in places.items() if found}
