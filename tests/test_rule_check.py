# ============================================================================
# test_rule_check.py  Known answers for the latch-up and spacing script
# ============================================================================

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "rule_check.py"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def draw(folder, boxes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / name
    layout.write(str(path))
    return path


def check(path, *extra):
    run = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra], capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def count(output, rule):
    for line in output.splitlines():
        if line.split()[:1] == [rule]:
            return int(line.split()[1])
    raise AssertionError(f"{rule} missing from:\n{output}")


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (CONT, (x + 0.4, y + 0.4, x + 0.56, y + 0.56))]


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

# The tie's right edge is at x = 1. The far edge of the N+ area sets the
# answer, so a check of the near edge would pass both cases.
@pytest.mark.parametrize("far_edge, violations", [(21.0, 0), (21.01, 1)])
def test_tie_reach_along_axis(tmp_path, far_edge, violations):
    gds = draw(tmp_path, tie(0, 0) + [(ACTIV, (far_edge - 1, 0, far_edge, 1))])
    code, output = check(gds)
    assert count(output, "LU.b") == violations
    assert f"latchup_violations = {violations}" in output
    assert code == (1 if violations else 0)


# A square reach would pass both diagonal cases, at up to 28 um.
@pytest.mark.parametrize("offset, violations", [(14.14, 0), (14.15, 1)])
def test_tie_reach_is_round(tmp_path, offset, violations):
    corner = 1 + offset
    gds = draw(tmp_path, tie(0, 0) + [(ACTIV, (corner - 0.1, corner - 0.1, corner, corner))])
    code, output = check(gds)
    assert count(output, "LU.b") == violations
    assert code == (1 if violations else 0)


def test_n_plus_in_well_needs_no_tie(tmp_path):
    gds = draw(tmp_path, tie(0, 0) + [(ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2))])
    code, output = check(gds)
    assert count(output, "LU.b") == 0
    assert code == 0


def test_tie_without_contact_does_not_count(tmp_path):
    boxes = [box for box in tie(0, 0) if box[0] != CONT] + [(ACTIV, (5, 0, 6, 1))]
    code, output = check(draw(tmp_path, boxes))
    assert count(output, "LU.b") == 1
    assert code == 1


def test_tie_in_well_does_not_count(tmp_path):
    boxes = tie(0, 0) + [(NWELL, (-1, -1, 2, 2)), (ACTIV, (5, 0, 6, 1))]
    code, output = check(draw(tmp_path, boxes))
    assert count(output, "LU.b") == 1
    assert code == 1


# ----------------------------------------------------------------------------
# Space beside a wide line
# ----------------------------------------------------------------------------

def pair(layer, width, space, length=20.0, run=None):
    """A wide line and a 0.2 um line beside it, overlapping by run."""
    run = length if run is None else run
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, length - run, width + space + 0.2, 2 * length - run))]


CASES = [
    # rule,    layer,          width, space, length, violations
    ("M1.e",   METALS["M1"],   0.31,  0.22,  5,      0),
    ("M1.e",   METALS["M1"],   0.31,  0.21,  5,      1),
    ("M1.e",   METALS["M1"],   0.30,  0.21,  5,      0),
    ("M1.f",   METALS["M1"],  10.01,  0.60, 20,      0),
    ("M1.f",   METALS["M1"],  10.01,  0.59, 20,      1),
    ("M1.f",   METALS["M1"],  10.00,  0.59, 20,      0),
    ("M2.e",   METALS["M2"],   0.40,  0.24,  5,      0),
    ("M2.e",   METALS["M2"],   0.40,  0.23,  5,      1),
    ("M2.e",   METALS["M2"],   0.39,  0.23,  5,      0),
    ("M3.e",   METALS["M3"],   0.40,  0.23,  5,      1),
    ("M4.e",   METALS["M4"],   0.40,  0.23,  5,      1),
    ("M5.e",   METALS["M5"],   0.40,  0.24,  5,      0),
    ("M5.e",   METALS["M5"],   0.40,  0.23,  5,      1),
    ("M5.f",   METALS["M5"],  10.01,  0.60, 20,      0),
    ("M5.f",   METALS["M5"],  10.01,  0.59, 20,      1),
    ("TM2.bR", METALS["TM2"],  5.01,  5.00, 60,      0),
    ("TM2.bR", METALS["TM2"],  5.01,  4.99, 60,      1),
    ("TM2.bR", METALS["TM2"],  5.00,  4.99, 60,      0),
]


@pytest.mark.parametrize("rule, layer, width, space, length, violations", CASES)
def test_wide_spacing(tmp_path, rule, layer, width, space, length, violations):
    code, output = check(draw(tmp_path, pair(layer, width, space, length)))
    assert count(output, rule) == violations
    assert code == (1 if violations else 0)
    assert f"spacing_violations = {violations}" in output
    if violations:
        assert f"space {space:.3f} um" in output


# The run must exceed its limit, so a run of exactly 1 um passes.
@pytest.mark.parametrize("rule, layer, limit", [("M1.e", METALS["M1"], 1.0), ("M2.e", METALS["M2"], 1.0),
                                                ("TM2.bR", METALS["TM2"], 50.0)])
@pytest.mark.parametrize("extra, violations", [(0.0, 0), (0.01, 1)])
def test_parallel_run(tmp_path, rule, layer, limit, extra, violations):
    width, space = {"M1.e": (0.31, 0.21), "M2.e": (0.40, 0.23), "TM2.bR": (5.01, 4.99)}[rule]
    code, output = check(draw(tmp_path, pair(layer, width, space, length=2 * limit, run=limit + extra)))
    assert count(output, rule) == violations
    assert code == (1 if violations else 0)


def test_rules_keep_to_their_layer(tmp_path):
    boxes = pair(METALS["M1"], 0.40, 0.23, 5)
    code, output = check(draw(tmp_path, boxes))
    assert count(output, "M1.e") == 0
    assert count(output, "M2.e") == 0
    assert code == 0


# ----------------------------------------------------------------------------
# Inputs that cannot be read
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    code, output = check(tmp_path / "absent.gds")
    assert code == 2
    assert "cannot read" in output


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, output = check(path)
    assert code == 2


def test_truncated_file(tmp_path):
    whole = draw(tmp_path, tie(0, 0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, output = check(path)
    assert code == 2


def test_unknown_cell(tmp_path):
    code, output = check(draw(tmp_path, tie(0, 0)), "--top", "absent")
    assert code == 2


def test_empty_cell(tmp_path):
    code, output = check(draw(tmp_path, []))
    assert code == 2


# ----------------------------------------------------------------------------
# Layout against its netlist
# ----------------------------------------------------------------------------

def labelled(folder, names):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for layer, box in tie(0, 0):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for k, name in enumerate(names):
        top.shapes(layout.layer(10, 25)).insert(db.DText(name, db.DTrans(k, 0)))
    path = folder / "block.gds"
    layout.write(str(path))
    return path


def netlist(folder, text):
    path = folder / "block.spice"
    path.write_text(text)
    return path


def test_netlist_ports_labelled(tmp_path):
    gds = labelled(tmp_path, ["vdd", "vss", "out"])
    spice = netlist(tmp_path, "* extracted\n.subckt block vdd vss\n+ out\nX0 out vdd vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    code, output = check(gds, "--netlist", str(spice))
    assert code == 0


def test_netlist_port_without_label(tmp_path):
    gds = labelled(tmp_path, ["vdd", "vss"])
    spice = netlist(tmp_path, ".subckt block vdd vss out\n.ends\n")
    code, output = check(gds, "--netlist", str(spice))
    assert code == 2
    assert "out" in output


def test_netlist_of_another_cell(tmp_path):
    gds = labelled(tmp_path, ["vdd", "vss"])
    spice = netlist(tmp_path, ".subckt other vdd vss\n.ends\n")
    code, output = check(gds, "--netlist", str(spice))
    assert code == 2


def test_netlist_missing(tmp_path):
    gds = labelled(tmp_path, ["vdd", "vss"])
    code, output = check(gds, "--netlist", str(tmp_path / "absent.spice"))
    assert code == 2
