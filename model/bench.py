# ---------------------------------------------------------------------------
# bench.py          model fit, calibration statistics and settling check
# ---------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.readers import read_plot, read_table
from measure.settle import edge_settling, edge_starts
from model.frontend import BITS, FrontEnd

ROOT     = Path(__file__).resolve().parent.parent
DECKS    = ROOT / "model" / "decks"
BENCHES  = ROOT / "benches"

SEEDS    = range(1, 13)        # mismatch draws of the block runs
DRAWS    = 10000               # model draws for the statistics
DRAW_SEED = 20261225
LIMIT_V  = 0.5e-3

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

def header_text(header, seed=None):
    """The corner's header, or its mismatch libraries with a seed."""
    text = Path(header).read_text()
    return text if seed is None else header_text_from(text, seed)


def header_text_from(text, seed):
    text, count = re.subn(r"(cornerMOS[hl]v\.lib\s+mos_\w\w)\s*$", r"\1_mismatch", text, flags=re.M)
    if count != 2:
        raise BenchError(f"expected two MOS libraries in the header, found {count}")
    for library, section in (("RES", "res"), ("CAP", "cap"), ("HBT", "hbt")):
        text, count = re.subn(rf"(corner{library}\.lib\s+{section}_\w+?)\s*$", r"\1_mismatch", text, flags=re.M)
        if count != 1:
            raise BenchError(f"expected one {section} library in the header, found {count}")
    text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count != 1:
        raise BenchError("the header sets no seed")
    return text


def deck_text(template, header, cells):
    """A bench template with the corner's header and the sign-off's cells."""
    lines = Path(template).read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.include\s+\$ROOT/analog/core\.sp", line)]
    text = "\n".join([lines[0], header, f".include {cells}"] + body) + "\n"
    return text.replace("$ROOT", str(ROOT))


def run_deck(folder, name, text, expect):
    """Run one deck in its own folder and return the figures it echoes."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit status {result.returncode}")
    for stop in ("Timestep too small", "simulation(s) aborted", "Error:", "error:"):
        if stop in result.stdout or stop in result.stderr:
            raise BenchError(f"{name}: ngspice printed '{stop}'")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}: unreadable value in '{line}'") from None
    missing = [key for key in expect if key not in figures or not np.isfinite(figures[key])]
    if missing:
        raise BenchError(f"{name}: no value for {', '.join(missing)}")
    return figures


# ---------------------------------------------------------------------------
# block runs
# ---------------------------------------------------------------------------

def block_runs(work, header, cells):
    nominal = header_text(header)
    runs = {}

    runs["ratio"] = run_deck(work / "ratio", "ratio", deck_text(DECKS / "ratio.sp", nominal, cells),
                             ["ratio_n", "ratio_p"])
    runs["loop"] = run_deck(work / "loop", "loop", deck_text(BENCHES / "loop.sp", nominal, cells),
                            ["pm_deg", "ugf_mhz", "loop_dc_db"])
    runs["slew"] = run_deck(work / "slew", "slew", deck_text(BENCHES / "slew.sp", nominal, cells),
                            ["sr_rise", "sr_fall"])
    runs["noise"] = run_deck(work / "noise", "noise", deck_text(DECKS / "noise.sp", nominal, cells),
                             ["out_noise", "preamp_noise"])
    runs["trim"] = run_deck(work / "trim", "trim", deck_text(DECKS / "trim.sp", nominal, cells),
                            TRIM_FIGURES)
    runs["comparator"] = run_deck(work / "comparator", "comparator",
                                  deck_text(DECKS / "comparator.sp", nominal, cells), ["threshold"])

    swing = work / "swing"
    run_deck(swing, "swing", deck_text(BENCHES / "swing.sp", nominal, cells), [])
    runs["swing"] = read_table(swing / "swing.txt", ["vout", "gain"], min_rows=20)

    runs["preamp"] = run_deck(work / "preamp", "preamp", deck_text(DECKS / "preamp.sp", nominal, cells),
                              ["balance_offset"])

    runs["trim_mismatch"] = []
    runs["preamp_mismatch"] = []
    for seed in SEEDS:
        drawn = header_text(header, seed)
        runs["trim_mismatch"].append(run_deck(
            work / f"trim_{seed}", f"trim seed {seed}", deck_text(DECKS / "trim.sp", drawn, cells),
            TRIM_FIGURES))
        runs["preamp_mismatch"].append(run_deck(
            work / f"preamp_{seed}", f"preamp seed {seed}",
            deck_text(DECKS / "preamp.sp", drawn, cells), ["balance_offset"])["balance_offset"])
    return runs


TRIM_FIGURES = ["out_32", "out_33", "out_34", "out_36", "out_40", "out_48", "out_0", "out_shift"]


def trim_terms(run, ratio):
    """Offset, bit steps and search shift at the shunt input."""
    offset = run["out_32"] / ratio
    steps = [(run["out_32"] - run[f"out_{32 + 2 ** bit}"]) / ratio for bit in range(BITS - 1)]
    steps.append((run["out_0"] - run["out_32"]) / ratio)
    shift = (run["out_shift"] - run["out_32"]) / ratio
    return offset, np.array(steps), shift


# ---------------------------------------------------------------------------
# fit
# ---------------------------------------------------------------------------

def fit(runs):
    ratio = 0.5 * (runs["ratio"]["ratio_n"] + runs["ratio"]["ratio_p"])
    crossover = runs["loop"]["ugf_mhz"] * 1e6
    margin = np.radians(runs["loop"]["pm_deg"])
    offset, steps, shift = trim_terms(runs["trim"], ratio)

    front = FrontEnd(
        ratio=ratio,
        loop_gain_dc=10 ** (runs["loop"]["loop_dc_db"] / 20),
        offset_v=offset,
        bit_steps_v=steps,
        shift_v=shift,
        cmp_offset_v=runs["comparator"]["threshold"],
        # ngspice's devices are silent in a transient and it has no periodic
        # noise analysis, so the decision noise is an estimate from .noise
        cmp_noise_v=float(np.hypot(runs["noise"]["out_noise"], runs["noise"]["preamp_noise"])),
        crossover_hz=crossover,
        pole2_hz=crossover / np.tan(np.pi / 2 - margin),
        slew_rise=runs["slew"]["sr_rise"] * 1e6,
        slew_fall=runs["slew"]["sr_fall"] * 1e6,
        swing_out_v=runs["swing"]["vout"].tolist(),
        swing_gain=runs["swing"]["gain"].tolist(),
    )

    drawn = [trim_terms(run, ratio) for run in runs["trim_mismatch"]]
    spread = {
        "offset":     np.array([d[0] for d in drawn]),
        "steps":      np.array([d[1] for d in drawn]),
        "shift":      np.array([d[2] for d in drawn]),
        "comparator": np.array(runs["preamp_mismatch"]) - runs["preamp"]["balance_offset"],
    }
    return front, spread


# ---------------------------------------------------------------------------
# calibration statistics
# ---------------------------------------------------------------------------

def statistics(front, spread):
    """Six-bit search over DRAWS draws of the block runs' mismatch."""
    rng = np.random.default_rng(DRAW_SEED)

    # offset, bit steps and shift move together with the DAC reference and
    # the pair's gm, so they are drawn jointly from the block runs
    terms = np.column_stack([spread["offset"], spread["steps"], spread["shift"]])
    joint = rng.multivariate_normal(terms.mean(axis=0), np.cov(terms, rowvar=False), DRAWS)
    offset, steps, shift = joint[:, 0], joint[:, 1:1 + BITS], joint[:, 1 + BITS]

    # comparator mismatch about the transient threshold at the nominal draw
    comparator = front.cmp_offset_v + rng.normal(0.0, spread["comparator"].std(ddof=1), DRAWS)

    drawn = front.with_draw(offset_v=offset, bit_steps_v=steps, shift_v=shift, cmp_offset_v=comparator)
    code = drawn.search(rng)
    after = drawn.residual_v(code)
    return {
        "before": offset,
        "after": after,
        "code": code,
        "yield_pct": 100.0 * np.mean(np.abs(after) < LIMIT_V),
    }


# ---------------------------------------------------------------------------
# linearity over the shunt range, 0.1 mV steps
# ---------------------------------------------------------------------------

def linearity(front):
    shunt = np.arange(0.0, 100.05e-3, 0.1e-3)
    out = front.out_static_v(shunt)
    ideal = front.ref_v + 20.0 * shunt
    line = np.polyfit(shunt, out, 1)
    return {
        "shunt_mv": (shunt * 1e3).tolist(),
        "error_mv": ((out - ideal) * 1e3).tolist(),
        "gain": float(line[0]),
        "worst_error_mv": float(np.max(np.abs(out - ideal)) * 1e3),
        "nonlinearity_mv": float(np.max(np.abs(out - np.polyval(line, shunt))) * 1e3),
    }


# ---------------------------------------------------------------------------
# settling, model against transistors
# ---------------------------------------------------------------------------

def settling(work, header, cells, front):
    folder = work / "settle"
    run_deck(folder, "settle", deck_text(BENCHES / "settle.sp", header_text(header), cells), [])
    plot = read_plot(folder / "settle.raw", "tran")
    t, out, stimulus = plot["time"], plot["v(out)"], plot["v(stim)"]

    starts = edge_starts(t, stimulus)
    if len(starts) != 2:
        raise BenchError(f"expected two input edges in the settle deck, found {len(starts)}")
    transistors = max(time for _, _, time in edge_settling(t, out, starts))

    model_t = np.arange(0.0, t[-1], 1e-9)
    shunt = 1.2 - np.interp(model_t, t, stimulus)
    model = max(time for _, _, time in edge_settling(model_t, front.step_response(model_t, shunt), starts))
    return transistors, model


# ---------------------------------------------------------------------------
# entry
# ---------------------------------------------------------------------------

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))

    runs = block_runs(work, header, cells)
    front, spread = fit(runs)
    stats = statistics(front, spread)
    linear = linearity(front)
    transistors, model = settling(work, header, cells, front)
    error_pct = 100.0 * (model - transistors) / transistors

    fitted = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
              for key, value in vars(front).items()}
    (work / "model.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "front_end": fitted,
        "spread": {key: value.tolist() for key, value in spread.items()},
        "settle_us": {"model": model * 1e6, "transistors": transistors * 1e6},
        "offset_before_mv": (stats["before"] * 1e3).tolist(),
        "offset_after_mv": (stats["after"] * 1e3).tolist(),
        "linearity": linear,
    }, indent=1) + "\n")

    mv = 1e3
    figures = {
        "gain":                  front.gain,
        "step_mv":               front.step_v * mv,
        "shift_steps":           front.shift_v / front.step_v,
        "offset_mv":             front.offset_v * mv,
        "cmp_offset_mv":         front.cmp_offset_v * mv,
        "cmp_offset_sigma_mv":   spread["comparator"].std(ddof=1) * mv,
        "decision_noise_mv":     front.cmp_noise_v * mv,
        "offset_pre_sigma_mv":   stats["before"].std() * mv,
        "offset_pre_worst_mv":   np.max(np.abs(stats["before"])) * mv,
        "offset_post_sigma_mv":  stats["after"].std() * mv,
        "offset_post_worst_mv":  np.max(np.abs(stats["after"])) * mv,
        "cal_yield_pct":         stats["yield_pct"],
        "range_gain":            linear["gain"],
        "range_error_mv":        linear["worst_error_mv"],
        "nonlinearity_mv":       linear["nonlinearity_mv"],
        "settle_model_us":       model * 1e6,
        "settle_transistor_us":  transistors * 1e6,
        "settle_error_pct":      error_pct,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
