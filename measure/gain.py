# ---------------------------------------------------------------------------
# gain.py           local gain over the output range
# ---------------------------------------------------------------------------

from measure import MeasureError
from measure.analysis import local_gain
from measure.cli import figure, run
from measure.readers import bench_file, read_table

TABLE = "gain.txt"
OUT_LOW = 0.5
OUT_HIGH = 2.5


def main():
    table = read_table(bench_file(TABLE), ["vdrop", "vout"], min_rows=10)
    drop, out = table["vdrop"], table["vout"]

    # The sweep must pass both ends of the window, or a short table would
    # measure only part of the range.
    if out.min() >= OUT_LOW or out.max() <= OUT_HIGH:
        raise MeasureError(
            f"OUT spans {out.min():.3f} V to {out.max():.3f} V and does not cover "
            f"{OUT_LOW} V to {OUT_HIGH} V")

    gain_min, gain_max = local_gain(drop, out, OUT_LOW, OUT_HIGH)
    figure("gain_min", gain_min)
    figure("gain_max", gain_max)


if __name__ == "__main__":
    run("measure.gain", main)
