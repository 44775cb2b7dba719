# ---------------------------------------------------------------------------
# test_rules.py   known-answer layouts for layout/rules.py
# ---------------------------------------------------------------------------

import importlib.util
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

# GDS numbers from the layer table of the SG13G2 layout rules
ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
TOPMETAL2   = (134, 0)

COUNTS = ["lu_b"] + [f"{name}_space" for name, *_ in rules.WIDE_RULES]


def write_gds(path, shapes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, shape in shapes:
        if isinstance(shape, tuple):
            shape = db.DBox(*shape)
        top.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def expected(**nonzero):
    counts = dict.fromkeys(COUNTS, 0)
    counts.update(nonzero)
    return counts


def nplus(x, y):
    return [(ACTIV, (x, y, x + 2, y + 2))]


def tie(x, y):
    return [(ACTIV, (x, y, x + 2, y + 2)), (PSD, (x - 0.3, y - 0.3, x + 2.3, y + 2.3))]


def tie_ring(half_outer, half_inner):
    shapes = []
    for layer, grow in ((ACTIV, 0), (PSD, 0.3)):
        ring = db.DPolygon(db.DBox(-half_outer - grow, -half_outer - grow,
                                   half_outer + grow, half_outer + grow))
        ring.insert_hole(db.DBox(-half_inner + grow, -half_inner + grow,
                                 half_inner - grow, half_inner - grow))
        shapes.append((layer, ring))
    return shapes


def pair(layer, first_width, second_width, space, run, length=None):
    length = length or run
    return [(layer, (0, 0, first_width, length)),
            (layer, (first_width + space, 0, first_width + space + second_width, run))]


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

CASES = {
    # latch-up
    "nplus_25um_from_tie":        (nplus(0, 0) + tie(27, 0),           expected(lu_b=1)),
    "nplus_15um_from_tie":        (nplus(0, 0) + tie(17, 0),           expected()),
    "nplus_stripe_past_20um":     ([(ACTIV, (0, 0, 40, 2))] + tie(-4, 0), expected(lu_b=1)),
    "nplus_diagonal_19p98um":     (nplus(0, 0) + tie(14.13, 14.13),    expected()),
    "nplus_diagonal_20p03um":     (nplus(0, 0) + tie(14.16, 14.16),    expected(lu_b=1)),
    "nplus_19p98um_at_11deg":     (nplus(0, 0) + tie(19.60, 3.90),     expected()),
    "nplus_20p02um_at_11deg":     (nplus(0, 0) + tie(19.63, 3.91),     expected(lu_b=1)),
    "nplus_in_nwell_far":         (nplus(0, 0) + [(NWELL, (-1, -1, 3, 3))] + tie(27, 0), expected()),
    "pplus_in_nwell_no_tie":      (nplus(0, 0) + tie(17, 0) + [(NWELL, (16, -1, 20, 3))],
                                   expected(lu_b=1)),
    "nplus_inside_wide_ring":     (tie_ring(62, 60) + nplus(-1, -1) + nplus(-1, 45), expected(lu_b=1)),
    "nplus_beside_tie_in_ring":   (tie_ring(62, 60) + nplus(-1, -1) + tie(6, -1), expected()),
    "nplus_under_pwell_block":    (nplus(0, 0) + [(PWELL_BLOCK, (-1, -1, 3, 3))] + tie(27, 0), expected()),
    "activ_under_nsd_block":      (nplus(0, 0) + [(NSD_BLOCK, (-1, -1, 3, 3))] + tie(27, 0), expected()),
    "no_tie_two_nplus":           (nplus(0, 0) + nplus(10, 0),         expected(lu_b=2)),

    # Metal1, wide line over 0.3 um
    "metal1_0p20_space":          (pair(METAL1, 0.5, 0.2, 0.20, 2),    expected(metal1_wide_space=1)),
    "metal1_0p22_space":          (pair(METAL1, 0.5, 0.2, 0.22, 2),    expected()),
    "metal1_narrow_0p21_space":   (pair(METAL1, 0.3, 0.3, 0.21, 5),    expected()),
    "metal1_run_1um":             (pair(METAL1, 0.5, 0.2, 0.20, 1, length=5), expected()),
    "metal1_two_wide_lines":      (pair(METAL1, 0.5, 0.5, 0.20, 2),    expected(metal1_wide_space=1)),

    # Metal2, wide line over 0.39 um
    "metal2_0p23_space":          (pair(METAL2, 0.5, 0.2, 0.23, 2),    expected(metal2_wide_space=1)),
    "metal2_0p24_space":          (pair(METAL2, 0.5, 0.2, 0.24, 2),    expected()),
    "metal1_0p23_space":          (pair(METAL1, 0.5, 0.2, 0.23, 2),    expected()),

    # Metal3, width and run over 10 um
    "metal3_12um_0p5_space":      (pair(METAL3, 12, 0.5, 0.5, 12),     expected(metal3_very_wide_space=1)),
    "metal3_12um_0p6_space":      (pair(METAL3, 12, 0.5, 0.6, 12),     expected()),

    # TopMetal2, wide line over 5 um and run over 50 um
    "topmetal2_4um_space":        (pair(TOPMETAL2, 6, 6, 4, 60),       expected(topmetal2_wide_space=1)),
    "topmetal2_5um_space":        (pair(TOPMETAL2, 6, 6, 5, 60),       expected()),
}


@pytest.mark.parametrize("name", CASES)
def test_known_answer(tmp_path, name):
    shapes, counts = CASES[name]
    gds = write_gds(tmp_path / f"{name}.gds", shapes)
    assert rules.measure(gds) == counts


def test_script_reports_violation(tmp_path):
    gds = write_gds(tmp_path / "wide.gds", pair(METAL2, 0.5, 0.2, 0.23, 2) + nplus(0, 10))
    result = run_script(gds)
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert "rules.lu_b_violations = 1" in lines
    assert "rules.metal2_wide_space_violations = 1" in lines
    assert "rules.metal1_wide_space_violations = 0" in lines
    assert lines[-1] == "rules.total_violations = 2"
    assert len(lines) == len(COUNTS) + 1
    assert "2 violations" in result.stderr


def test_script_passes_clean_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    other = layout.create_cell("stray")
    for layer, box in pair(METAL1, 0.5, 0.2, 0.22, 2) + nplus(0, 10) + tie(15, 10):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    other.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    gds = tmp_path / "clean.gds"
    layout.write(str(gds))

    result = run_script(gds, "--cell", "core")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "rules.total_violations = 0"

    result = run_script(gds)
    assert result.returncode == 2
    assert "several top cells" in result.stderr


# ---------------------------------------------------------------------------
# Checks that cannot run
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such GDS file" in result.stderr
    assert "total_violations" not in result.stdout


def test_garbled_file(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    result = run_script(gds)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    with pytest.raises(rules.RuleError):
        rules.measure(gds)


def test_missing_and_empty_cell(tmp_path):
    gds = write_gds(tmp_path / "empty.gds", [])
    with pytest.raises(rules.RuleError, match="is empty"):
        rules.measure(gds)
    with pytest.raises(rules.RuleError, match="no cell absent"):
        rules.measure(gds, "absent")


def test_unknown_kit(tmp_path):
    gds = write_gds(tmp_path / "wide.gds", pair(METAL1, 0.5, 0.2, 0.20, 2))
    result = run_script(gds, "--kit", "nokit")
    assert result.returncode == 2
    assert "cannot read layer map" in result.stderr


def test_layer_without_number(tmp_path):
    kit_map = rules.kit_layer_map().read_text()
    start = kit_map.index("<name>TopMetal2.drawing</name>")
    trimmed = kit_map[:start] + kit_map[start:].replace("<source>134/0</source>", "<source>*/*</source>", 1)
    layer_map = tmp_path / "trimmed.lyp"
    layer_map.write_text(trimmed)
    gds = write_gds(tmp_path / "wide.gds", pair(METAL1, 0.5, 0.2, 0.22, 2))

    result = run_script(gds, "--layers", layer_map)
    assert result.returncode == 2
    assert "no number for TopMetal2.drawing" in result.stderr


def test_kit_layer_numbers():
    numbers = rules.read_layer_map(rules.kit_layer_map())
    assert numbers["activ"] == ACTIV
    assert numbers["psd"] == PSD
    assert numbers["nwell"] == NWELL
    assert numbers["metal1"] == METAL1
    assert numbers["metal2"] == METAL2
    assert numbers["metal3"] == METAL3
    assert numbers["topmetal2"] == TOPMETAL2
