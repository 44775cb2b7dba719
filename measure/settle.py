# ---------------------------------------------------------------------------
# settle.py         settling of OUT after each input edge
# ---------------------------------------------------------------------------

import numpy as np

from measure import MeasureError
from measure.analysis import crossings, settling_time, worst
from measure.cli import figure, run
from measure.readers import bench_file, read_plot

RAW = "settle.raw"
BAND = 0.01


def edge_starts(t, stimulus):
    """Times at which the stimulus leaves its old level, both edges in order."""
    low, high = stimulus.min(), stimulus.max()
    if high - low <= 0:
        raise MeasureError("the stimulus never steps")
    margin = 0.01 * (high - low)
    rising = crossings(t, stimulus, low + margin, "rising")
    falling = crossings(t, stimulus, high - margin, "falling")
    return np.sort(np.concatenate([rising, falling]))


def edge_settling(t, out, starts):
    """Settling time after each edge, judged up to the next edge against
    1 % of that edge's own step of OUT."""
    times = []
    ends = list(starts[1:]) + [t[-1]]
    for start, end in zip(starts, ends):
        window = (t >= start) & (t <= end)
        initial = np.interp(start, t, out)
        final = out[window][-1]
        step = abs(final - initial)
        if step < 0.1:
            raise MeasureError(f"OUT steps by only {step * 1e3:.1f} mV at {start * 1e6:.3f} us")
        times.append((start, step, settling_time(t, out, start, BAND * step, end=end)))
    return times


def main():
    plot = read_plot(bench_file(RAW), "tran")
    t, out, stimulus = plot["time"], plot["v(out)"], plot["v(stim)"]

    starts = edge_starts(t, stimulus)
    if len(starts) != 2:
        raise MeasureError(f"expected two input edges, found {len(starts)}")

    times = edge_settling(t, out, starts)
    for start, step, time in times:
        print(f"edge at {start * 1e6:.3f} us, step {step:.4f} V, settles in {time * 1e6:.4f} us")

    figure("settle_us", worst([time for _, _, time in times], "max") * 1e6)


if __name__ == "__main__":
    run("measure.settle", main)
