#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_model.py     model statistics, settling edge and loop gain
# ---------------------------------------------------------------------------

import glob
import json
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, ROOT)
from measure import MeasureError
from measure.readers import read_plot
from model.frontend import FrontEnd

SAMPLE = re.compile(r"^(offset_pre_mv|offset_post_mv) = (\S+)$", re.M)


# ---------------------------------------------------------------------------
# inputs
# ---------------------------------------------------------------------------

def load_model(model_folder):
    path = os.path.join(model_folder, "model.json")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    front = dict(data["front_end"])
    front["bit_steps_v"] = np.array(front["bit_steps_v"])
    if "linearity" not in data:
        raise MeasureError(f"{path} holds no linearity record")
    return data, FrontEnd(**front)


def load_samples(cal_folder, corner):
    """Offsets before and after trim of every finished sample run at the corner."""
    logs = sorted(glob.glob(os.path.join(cal_folder, "spec", "cal", f"{corner}_sample_*", "run.log")))
    if not logs:
        raise MeasureError(f"no {corner} sample runs under {cal_folder}/spec/cal")
    before, after = [], []
    for log in logs:
        with open(log) as handle:
            found = dict(SAMPLE.findall(handle.read()))
        if len(found) == 2:
            before.append(float(found["offset_pre_mv"]))
            after.append(float(found["offset_post_mv"]))
    if not after:
        raise MeasureError(f"no sample run under {cal_folder} printed its offsets")
    return np.array(before), np.array(after), len(logs)


# ---------------------------------------------------------------------------
# plots
# ---------------------------------------------------------------------------

def plot_offsets(data, samples, png):
    model_before = np.array(data["offset_before_mv"])
    model_after = np.array(data["offset_after_mv"])
    before, after, runs = samples

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=80)
    bins = np.linspace(-2.5, 2.5, 51)
    left.hist(model_before, bins=bins, density=True, color="0.7",
              label=f"model, {len(model_before)} draws at {data['corner']}")
    left.hist(before, bins=bins, density=True, histtype="step", color="tab:blue", lw=1.5,
              label=f"transistors, {len(before)} of {runs} runs")
    left.set_xlabel("offset before trim (mV)")
    left.legend(fontsize="x-small")

    bins = np.linspace(-0.6, 0.6, 49)
    right.hist(model_after, bins=bins, density=True, color="0.7")
    right.hist(after, bins=bins, density=True, histtype="step", color="tab:blue", lw=1.5)
    for limit in (-0.5, 0.5):
        right.axvline(limit, color="tab:red", ls="--", lw=1)
    right.set_xlabel("offset after trim (mV)")
    for axis in (left, right):
        axis.set_yticks([])
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


def plot_linearity(data, png):
    linear = data["linearity"]
    shunt = np.array(linear["shunt_mv"])
    error = np.array(linear["error_mv"])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=80)
    top.plot(shunt, 0.5 + 20e-3 * shunt + 1e-3 * error, color="tab:blue")
    top.set_ylabel("OUT (V)")
    bottom.plot(shunt, error, color="tab:red")
    bottom.set_ylabel("OUT - (REF + 20 drop) (mV)")
    bottom.set_xlabel("shunt drop (mV)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


def plot_settling(model_folder, front, png):
    plot = read_plot(os.path.join(model_folder, "settle", "settle.raw"), "tran")
    t, out, stimulus = plot["time"], plot["v(out)"], plot["v(stim)"]
    model_t = np.arange(0.0, t[-1], 1e-9)
    model = front.step_response(model_t, 1.2 - np.interp(model_t, t, stimulus))

    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=80)
    axis.plot(t * 1e6, out, color="tab:blue", label="extracted core")
    axis.plot(model_t * 1e6, model, color="tab:orange", ls="--", label="model")
    axis.set_xlim(1.5, 4.0)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT (V)")
    axis.legend(fontsize="small")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


def plot_loop(model_folder, png):
    plot = read_plot(os.path.join(model_folder, "loop", "loop.raw"), "ac")
    frequency = np.real(plot["frequency"])
    gain, phase = np.real(plot["ta_db"]), np.real(plot["ta_ph"])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=80)
    top.semilogx(frequency, gain, color="tab:blue")
    top.axhline(0, color="0.5", lw=0.8)
    top.set_ylabel("loop gain (dB)")
    bottom.semilogx(frequency, phase, color="tab:purple")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_ylim(-80, 80)
    bottom.set_ylim(-360, 10)
    bottom.set_yticks([-360, -270, -180, -90, 0])
    top.set_xlim(10, 1e8)
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


# ---------------------------------------------------------------------------
# entry
# ---------------------------------------------------------------------------

def main():
    if len(sys.argv) not in (3, 4):
        print("usage: plot_model.py MODEL_RUN_FOLDER PNG_FOLDER [CAL_SIGNOFF_FOLDER]", file=sys.stderr)
        sys.exit(2)
    model_folder, png_folder = sys.argv[1], sys.argv[2]
    os.makedirs(png_folder, exist_ok=True)

    try:
        data, front = load_model(model_folder)
        plot_settling(model_folder, front, os.path.join(png_folder, "settle_edge.png"))
        plot_loop(model_folder, os.path.join(png_folder, "loop_gain.png"))
        plot_linearity(data, os.path.join(png_folder, "linearity.png"))
        if len(sys.argv) == 4:
            samples = load_samples(sys.argv[3], data["corner"])
            plot_offsets(data, samples, os.path.join(png_folder, "offset_trim.png"))
    except MeasureError as error:
        print(f"plot_model: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
