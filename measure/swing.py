# ---------------------------------------------------------------------------
# swing.py          output swing at half the open-loop gain
# ---------------------------------------------------------------------------

from measure.analysis import half_gain_swing
from measure.cli import figure, run
from measure.readers import bench_file, read_table

TABLE = "swing.txt"


def main():
    table = read_table(bench_file(TABLE), ["vout", "gain"], min_rows=20)
    low_v, high_v = half_gain_swing(table["vout"], table["gain"])
    figure("low_v", low_v)
    figure("high_v", high_v)


if __name__ == "__main__":
    run("measure.swing", main)
