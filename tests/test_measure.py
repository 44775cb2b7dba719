# ---------------------------------------------------------------------------
# test_measure.py   known-answer tests for the measure package
# ---------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np
import pytest

from measure import MeasureError
from measure.analysis import crossings, half_gain_swing, local_gain, settling_time, worst
from measure.readers import read_plot, read_raw, read_table

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent
_made = {}


def case(name):
    """Path of a raw-file case, written by ngspice from cases/rawcase.sp once per session."""
    if "folder" not in _made:
        folder = pathlib.Path(tempfile.mkdtemp(prefix="rawcase."))
        deck = folder / "rawcase.sp"
        deck.write_text((CASES / "rawcase.sp").read_text())
        result = subprocess.run(["ngspice", "-b", "rawcase.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice could not write the raw cases: {result.stderr[-400:]}")
        _made["folder"] = folder
    path = _made["folder"] / name
    if not path.is_file():
        raise RuntimeError(f"ngspice did not write {name}")
    return path


# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

def write_raw(path, names, columns, binary=True, plotname="Transient Analysis"):
    """Write a real-valued ngspice raw file."""
    columns = [np.asarray(column, dtype=float) for column in columns]
    points = len(columns[0])
    header = [
        "Title: test",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        header.append("Binary:")
        body = np.column_stack(columns).astype("<f8").tobytes()
        path.write_bytes(("\n".join(header) + "\n").encode("ascii") + body)
    else:
        header.append("Values:")
        lines = []
        for point in range(points):
            lines.append(f" {point}\t{columns[0][point]:.15e}")
            lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
            lines.append("")
        path.write_text("\n".join(header + lines) + "\n")


def write_table(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def run_post(module, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name.strip()] = float(value)
    return values


# ---------------------------------------------------------------------------
# raw files written by ngspice
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["ramp_ascii.raw", "ramp_binary.raw"])
def test_raw_transient(name):
    plot = read_plot(case(name), "tran")
    t, source = plot["time"], plot["v(a)"]
    assert len(t) == 33
    assert plot.scale is t
    # PWL source rises at 1 V/us
    low, high = crossings(t, source, 0.25, "rising")[0], crossings(t, source, 0.75, "rising")[0]
    assert 0.5 / (high - low) == pytest.approx(1e6, rel=1e-6)


def test_raw_ascii_and_binary_agree():
    for kind in ("ramp", "lowpass"):
        ascii_plot = read_raw(case(f"{kind}_ascii.raw"))[-1]
        binary_plot = read_raw(case(f"{kind}_binary.raw"))[-1]
        for name in ascii_plot.vectors:
            assert np.allclose(ascii_plot[name], binary_plot[name], rtol=1e-12, atol=0)


@pytest.mark.parametrize("name", ["lowpass_ascii.raw", "lowpass_binary.raw"])
def test_raw_complex(name):
    plot = read_plot(case(name), "ac")
    frequency, response = plot["frequency"].real, plot["v(b)"]
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    assert np.allclose(response, expected, rtol=1e-9)


def test_raw_missing_vector():
    plot = read_plot(case("ramp_ascii.raw"))
    with pytest.raises(MeasureError, match="no vector 'v\\(out\\)'"):
        plot["v(out)"]


# ---------------------------------------------------------------------------
# raw files that must be refused
# ---------------------------------------------------------------------------

def test_raw_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read raw file"):
        read_raw(tmp_path / "absent.raw")


def test_raw_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("cut", [1, 8, 100])
def test_raw_binary_truncated(tmp_path, cut):
    data = (case("ramp_binary.raw")).read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:-cut])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(path)


def test_raw_ascii_truncated(tmp_path):
    text = (case("ramp_ascii.raw")).read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(MeasureError, match="truncated|garbled|not a number"):
        read_raw(path)


@pytest.mark.parametrize("cut", ["two thirds", "last value"])
def test_raw_ascii_cut_inside_line(tmp_path, cut):
    # pytest names tmp_path after the test, so this test's name must not hold 'truncated'
    text = (case("ramp_ascii.raw")).read_text()
    if cut == "two thirds":
        text = text[: len(text) * 2 // 3]
    else:
        text = text.rstrip("\n")[:-4]
    path = tmp_path / "cut.raw"
    path.write_text(text)
    with pytest.raises(MeasureError, match="truncated at point"):
        read_raw(path)


def test_raw_header_cut(tmp_path):
    text = (case("ramp_binary.raw")).read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(text[:120])
    with pytest.raises(MeasureError):
        read_raw(path)


def test_raw_garbled_value(tmp_path):
    text = (case("ramp_ascii.raw")).read_text()
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace("2.000000000000000e-04", "2.0000x0000000000e-04", 1))
    with pytest.raises(MeasureError, match="not a number"):
        read_raw(path)


def test_raw_garbled_header(tmp_path):
    text = (case("ramp_ascii.raw")).read_text()
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace("No. Points: 33", "No. Points: many"))
    with pytest.raises(MeasureError, match="point count"):
        read_raw(path)


def test_raw_not_a_raw_file(tmp_path):
    path = tmp_path / "deck.raw"
    path.write_text("* a netlist\nR1 a b 1k\n")
    with pytest.raises(MeasureError, match="Title"):
        read_raw(path)


def test_raw_trailing_garbage(tmp_path):
    data = (case("ramp_binary.raw")).read_bytes()
    path = tmp_path / "extra.raw"
    path.write_bytes(data + b"\x00\x01junk")
    with pytest.raises(MeasureError, match="Title"):
        read_raw(path)


def test_raw_nan_refused(tmp_path):
    path = tmp_path / "nan.raw"
    write_raw(path, ["time", "v(out)"], [[0, 1, 2], [0, np.nan, 1]])
    with pytest.raises(MeasureError, match="NaN"):
        read_raw(path)


# ---------------------------------------------------------------------------
# tables
# ---------------------------------------------------------------------------

def test_table_reads_columns(tmp_path):
    path = tmp_path / "table.txt"
    write_table(path, ["v-sweep", "vdrop", "vout"], [[0, 1, 2], [0.0, 0.01, 0.02], [0.5, 0.7, 0.9]])
    table = read_table(path, ["vdrop", "vout"])
    assert list(table["vout"]) == [0.5, 0.7, 0.9]


def test_table_truncated(tmp_path):
    path = tmp_path / "table.txt"
    write_table(path, ["vdrop", "vout"], [[0.0, 0.01, 0.02], [0.5, 0.7, 0.9]])
    path.write_text(path.read_text()[:-5])
    with pytest.raises(MeasureError, match="truncated"):
        read_table(path, ["vdrop", "vout"])


def test_table_garbled(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("vdrop vout\n0.0 0.5\n0.01 0.7 0.3\n")
    with pytest.raises(MeasureError, match="3 fields"):
        read_table(path, ["vdrop", "vout"])
    path.write_text("vdrop vout\n0.0 0.5\n0.01 abc\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(path, ["vdrop", "vout"])


def test_table_missing_column_and_file(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("vdrop vout\n0.0 0.5\n0.01 0.7\n")
    with pytest.raises(MeasureError, match="no column gain"):
        read_table(path, ["vout", "gain"])
    with pytest.raises(MeasureError, match="cannot read table"):
        read_table(tmp_path / "absent.txt", ["vout"])


def test_table_too_short(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("vout gain\n1.0 100\n")
    with pytest.raises(MeasureError, match="1 rows"):
        read_table(path, ["vout", "gain"], min_rows=20)


# ---------------------------------------------------------------------------
# slope at a level
# ---------------------------------------------------------------------------

def triangle():
    # up at 2 V/us from 0 to 1 us, down at 0.5 V/us from 1 us to 5 us
    t = np.linspace(0, 5e-6, 501)
    y = np.where(t <= 1e-6, 2e6 * t, 2.0 - 0.5e6 * (t - 1e-6))
    return t, y


def test_crossings_interpolated():
    t, y = triangle()
    assert crossings(t, y, 1.0, "rising") == pytest.approx([0.5e-6])
    assert crossings(t, y, 1.0, "falling") == pytest.approx([3e-6])


# ---------------------------------------------------------------------------
# settling time
# ---------------------------------------------------------------------------

def exponential_step(start=1e-6, tau=0.2e-6, initial=1.0, final=2.0):
    t = np.linspace(0, 5e-6, 50001)
    y = np.where(t < start, initial, final - (final - initial) * np.exp(-(t - start) / tau))
    return t, y


def test_settling_rising_step():
    t, y = exponential_step()
    # 1 % band of a 1 V step is reached after tau ln(100)
    assert settling_time(t, y, 1e-6, 0.01) == pytest.approx(0.2e-6 * np.log(100), rel=1e-3)


def test_settling_falling_step_and_ringing():
    t, y = exponential_step(initial=2.0, final=1.0)
    assert settling_time(t, y, 1e-6, 0.01) == pytest.approx(0.2e-6 * np.log(100), rel=1e-3)

    # a late excursion sets the answer
    bump = (t > 3e-6) & (t < 3.1e-6)
    y = y + np.where(bump, 0.05, 0.0)
    assert settling_time(t, y, 1e-6, 0.01) == pytest.approx(2.1e-6, rel=1e-3)


def test_settling_errors():
    t, y = exponential_step()
    with pytest.raises(MeasureError, match="still outside"):
        settling_time(t, y, 1e-6, 0.01, final=3.0)
    with pytest.raises(MeasureError, match="band must be positive"):
        settling_time(t, y, 1e-6, 0.0)


# ---------------------------------------------------------------------------
# half-gain swing
# ---------------------------------------------------------------------------

def trapezoid(out):
    # gain 1000 from 0.6 V to 2.4 V, falling linearly to 0 at 0.2 V and 2.8 V
    return 1000 * np.clip(np.minimum((out - 0.2) / 0.4, (2.8 - out) / 0.4), 0, 1)


def test_half_gain_swing():
    out = np.linspace(0.1, 2.9, 29)
    low_v, high_v = half_gain_swing(out, trapezoid(out))
    assert low_v == pytest.approx(0.4, abs=1e-9)
    assert high_v == pytest.approx(2.6, abs=1e-9)


def test_half_gain_swing_unsorted():
    out = np.linspace(0.1, 2.9, 29)[::-1].copy()
    np.random.default_rng(7).shuffle(out)
    low_v, high_v = half_gain_swing(out, trapezoid(out))
    assert (low_v, high_v) == pytest.approx((0.4, 2.6), abs=1e-9)


def test_half_gain_swing_bounded_by_table():
    out = np.linspace(0.5, 2.5, 21)
    assert half_gain_swing(out, trapezoid(out)) == pytest.approx((0.5, 2.5))


# ---------------------------------------------------------------------------
# local gain
# ---------------------------------------------------------------------------

def test_local_gain_ramp():
    drop = np.arange(-0.01, 0.1151, 0.0025)
    out = 0.5 + 20 * drop
    assert local_gain(drop, out) == pytest.approx((20, 20), rel=1e-9)
    assert local_gain(drop[::-1], out[::-1]) == pytest.approx((20, 20), rel=1e-9)


def test_local_gain_bent_and_window():
    drop = np.arange(-0.01, 0.1151, 0.0025)
    out = 0.5 + np.where(drop < 0.05, 19.9 * drop, 19.9 * 0.05 + 20.1 * (drop - 0.05))
    gain_min, gain_max = local_gain(drop, out)
    assert gain_min == pytest.approx(19.9, rel=1e-6)
    assert gain_max == pytest.approx(20.1, rel=1e-6)

    # clipping outside 0.5 V to 2.5 V must not count
    clipped = np.clip(0.5 + 20 * drop, 0.45, 2.55)
    assert local_gain(drop, clipped) == pytest.approx((20, 20), rel=1e-9)


def test_local_gain_sign():
    drop = np.linspace(0, 0.1, 41)
    assert local_gain(drop, 2.5 - 20 * drop) == pytest.approx((-20, -20), rel=1e-9)


def test_local_gain_no_window():
    drop = np.linspace(0, 0.1, 11)
    with pytest.raises(MeasureError, match="no two neighbouring points"):
        local_gain(drop, 3.0 + drop)


# ---------------------------------------------------------------------------
# worst pick
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.2, 0.8], [0.8, 1.2]])
def test_worst_min_max(values):
    assert worst(values, "max") == 1.2
    assert worst(values, "min") == 0.8


@pytest.mark.parametrize("values", [[19.9, 20.3], [20.3, 19.9]])
def test_worst_far(values):
    assert worst(values, "far", target=20) == 20.3


@pytest.mark.parametrize("values", [[20.05, 19.8], [19.8, 20.05]])
def test_worst_far_low(values):
    assert worst(values, "far", target=20) == 19.8


def test_worst_errors():
    with pytest.raises(MeasureError, match="no values"):
        worst([])
    with pytest.raises(MeasureError, match="needs a target"):
        worst([1.0], "far")
    with pytest.raises(MeasureError, match="NaN"):
        worst([1.0, np.nan])


# ---------------------------------------------------------------------------
# bench posts
# ---------------------------------------------------------------------------

def test_post_gain(tmp_path):
    drop = np.arange(-0.01, 0.1151, 0.0025)
    out = 0.5 + 20.1 * drop
    write_table(tmp_path / "gain.txt", ["v-sweep", "vdrop", "vout"], [drop, drop, out])
    result = run_post("measure.gain", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_min"] == pytest.approx(20.1, rel=1e-5)
    assert values["gain_max"] == pytest.approx(20.1, rel=1e-5)


def test_post_gain_short_sweep(tmp_path):
    drop = np.arange(0.0, 0.05, 0.0025)
    write_table(tmp_path / "gain.txt", ["vdrop", "vout"], [drop, 0.5 + 20 * drop])
    result = run_post("measure.gain", tmp_path)
    assert result.returncode == 1
    assert "does not cover" in result.stderr


def test_post_swing(tmp_path):
    out = np.linspace(0.1, 2.9, 29)
    write_table(tmp_path / "swing.txt", ["point", "vout", "gain"],
                [np.arange(29), out, trapezoid(out)])
    result = run_post("measure.swing", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["low_v"] == pytest.approx(0.4, abs=1e-6)
    assert values["high_v"] == pytest.approx(2.6, abs=1e-6)


@pytest.mark.parametrize("binary", [True, False])
def test_post_settle(tmp_path, binary):
    # rising edge at 2 us settles with tau 0.2 us, falling edge at 8 us with 0.3 us
    t = np.linspace(0, 14e-6, 14001)
    stimulus = np.interp(t, [0, 2e-6, 2.01e-6, 8e-6, 8.01e-6, 14e-6],
                         [1.175, 1.175, 1.125, 1.125, 1.175, 1.175])
    out = np.where(t < 2e-6, 1.0, 2.0 - np.exp(-(t - 2e-6) / 0.2e-6))
    out = np.where(t < 8e-6, out, 1.0 + np.exp(-(t - 8e-6) / 0.3e-6))
    write_raw(tmp_path / "settle.raw", ["time", "v(out)", "v(stim)"], [t, out, stimulus], binary)
    result = run_post("measure.settle", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_us"] == pytest.approx(0.3 * np.log(100), rel=2e-3)


def test_post_settle_truncated(tmp_path):
    t = np.linspace(0, 14e-6, 1401)
    write_raw(tmp_path / "settle.raw", ["time", "v(out)", "v(stim)"], [t, t, t])
    path = tmp_path / "settle.raw"
    path.write_bytes(path.read_bytes()[:-16])
    result = run_post("measure.settle", tmp_path)
    assert result.returncode == 1
    assert "truncated" in result.stderr


@pytest.mark.parametrize("module", ["measure.gain", "measure.settle", "measure.swing"])
def test_post_missing_input(tmp_path, module):
    result = run_post(module, tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("module", ["measure.gain", "measure.settle", "measure.swing"])
def test_post_without_run_folder(module):
    result = run_post(module, None)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr
