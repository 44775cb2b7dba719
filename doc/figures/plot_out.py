#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_out.py       OUT and its error on the typ bench
# ---------------------------------------------------------------------------

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from measure import MeasureError
from measure.readers import read_table


def find_table(run_folder):
    found = sorted(glob.glob(os.path.join(run_folder, "spec", "typ", "*", "typ_out.txt")))
    if not found:
        raise MeasureError(f"no typ_out.txt under {run_folder}/spec/typ")
    return found[0]


def main():
    if len(sys.argv) != 3:
        print("usage: plot_out.py RUN_FOLDER PNG", file=sys.stderr)
        sys.exit(2)
    run_folder, png = sys.argv[1], sys.argv[2]

    try:
        path = find_table(run_folder)
        table = read_table(path, ["time", "v(out)", "v(vdd)", "v(done)", "err", "code"])
    except MeasureError as error:
        print(f"plot_out: error: {error}", file=sys.stderr)
        sys.exit(1)

    time_us = table["time"] * 1e6

    # supplies and output
    figure, (top, middle, bottom) = plt.subplots(
        3, 1, sharex=True, figsize=(6.4, 6.0), dpi=80, gridspec_kw={"height_ratios": [3, 1.2, 2]})
    top.plot(time_us, table["v(vdd)"], label="VDD", color="0.6")
    top.plot(time_us, table["v(done)"], label="DONE", color="tab:green")
    top.plot(time_us, table["v(out)"], label="OUT", color="tab:blue")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize="small")
    top.grid(True, alpha=0.3)

    # trim code
    middle.step(time_us, table["code"], where="post", color="tab:purple")
    middle.set_ylabel("code")
    middle.set_ylim(-2, 65)
    middle.set_yticks([0, 32, 63])
    middle.grid(True, alpha=0.3)

    # error against 20 V/V about REF
    bottom.plot(time_us, table["err"] * 1e3, color="tab:red")
    bottom.set_ylim(-40, 40)
    bottom.set_ylabel("OUT error (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)

    corner = os.path.basename(os.path.dirname(path))
    figure.suptitle(f"pyrsense at {corner}: power-up, trim, shunt ramp and load step", fontsize="small")
    figure.tight_layout()
    figure.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
