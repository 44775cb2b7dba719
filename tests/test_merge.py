# ---------------------------------------------------------------------------
# test_merge.py   known-answer netlists for layout/merge.py
# ---------------------------------------------------------------------------

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "merge.py"

spec = importlib.util.spec_from_file_location("merge", SCRIPT)
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)


def fields(line):
    parts = line.split()
    return parts[:6], dict(item.split("=") for item in parts[6:])


# ---------------------------------------------------------------------------
# joined fingers
# ---------------------------------------------------------------------------

def test_parallel_fingers_add():
    lines = [
        ".subckt top D G S B",
        "X0 D G S B sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u",
        "X1 D G S B sg13_hv_nmos ad=3p pd=8u as=4p ps=10u w=10u l=1u",
        "C0 D S 1f",
        ".ends top",
    ]
    merged, fingers, devices = merge.merge(lines)
    assert (fingers, devices) == (2, 1)
    assert merged[0] == lines[0] and merged[2:] == lines[3:]
    nets, params = fields(merged[1])
    assert nets == ["X0", "D", "G", "S", "B", "sg13_hv_nmos"]
    assert float(params["w"]) == pytest.approx(20e-6)
    assert float(params["ad"]) == pytest.approx(4e-12)
    assert float(params["as"]) == pytest.approx(6e-12)
    assert float(params["pd"]) == pytest.approx(12e-6)
    assert float(params["ps"]) == pytest.approx(16e-6)
    assert params["ng"] == "2" and params["l"] == "1u"


def test_swapped_finger_keeps_areas_with_their_nets():
    lines = [
        "X0 A G Z B sg13_hv_pmos ad=1p as=5p w=2u l=1u",
        "X1 Z G A B sg13_hv_pmos ad=7p as=3p w=2u l=1u",
    ]
    merged, _, devices = merge.merge(lines)
    assert devices == 1
    nets, params = fields(merged[0])
    assert nets[1:4] == ["A", "G", "Z"]
    # A gets 1p from X0's drain and 3p from X1's source
    assert float(params["ad"]) == pytest.approx(4e-12)
    assert float(params["as"]) == pytest.approx(12e-12)


def test_existing_finger_counts_add():
    lines = [
        "X0 D G S B sg13_hv_nmos w=4u l=1u ng=2",
        "X1 D G S B sg13_hv_nmos w=6u l=1u ng=3",
    ]
    merged, _, _ = merge.merge(lines)
    _, params = fields(merged[0])
    assert params["ng"] == "5"
    assert float(params["w"]) == pytest.approx(10e-6)


# ---------------------------------------------------------------------------
# devices that stay apart
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("other", [
    "X1 D H S B sg13_hv_nmos w=10u l=1u",     # gate
    "X1 D G T B sg13_hv_nmos w=10u l=1u",     # source
    "X1 D G S B sg13_hv_nmos w=10u l=2u",     # length
    "X1 D G S V sg13_hv_nmos w=10u l=1u",     # bulk
    "X1 D G S B sg13_hv_pmos w=10u l=1u",     # model
])
def test_unlike_devices_stay_apart(other):
    first = "X0 D G S B sg13_hv_nmos w=10u l=1u"
    for lines in ([first, other], [other, first]):
        merged, fingers, devices = merge.merge(lines)
        assert (fingers, devices) == (2, 2)
        assert [line.split()[0] for line in merged] == [lines[0].split()[0], lines[1].split()[0]]


def test_other_elements_pass_unchanged():
    lines = ["X5 A B VSS rppd l=38u w=2u b=0", "X6 A B cap_cmim l=39u w=39u", "R1 A B 10"]
    merged, fingers, devices = merge.merge(lines)
    assert merged == lines and (fingers, devices) == (0, 0)


# ---------------------------------------------------------------------------
# bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "X0 D G S B sg13_hv_nmos w=10u l=1u m=2",
    "X0 D G S B sg13_hv_nmos w=10u",
    "X0 D G S B sg13_hv_nmos w=ten l=1u",
    "X0 D G S B sg13_hv_nmos w=10u l=1u stray",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge.MergeError):
        merge.merge([line])


def test_command_fails_on_netlist_without_devices(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt top A B\nR1 A B 10\n.ends top\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no MOS device" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1


def test_area_missing_on_first_finger_still_adds():
    lines = [
        "X0 D G S B sg13_hv_nmos w=10u l=1u",
        "X1 S G D B sg13_hv_nmos ad=3p as=5p w=10u l=1u",
    ]
    merged, _, _ = merge.merge(lines)
    _, params = fields(merged[0])
    # X1's drain is net S, the joined device's source
    assert float(params["as"]) == pytest.approx(3e-12)
    assert float(params["ad"]) == pytest.approx(5e-12)
