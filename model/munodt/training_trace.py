"""Training-trace plot from the logic bench's tt bring-up: python -m munodt.training_trace CSV PNG"""

import sys

import numpy as np

STATES = ["CAL", "HOLD", "LOAD", "ALIGN", "CHECK", "DONE", "FAIL", "PULL_DOWN"]
ORDER = [0, 2, 3, 4, 5, 6, 7, 1]   # row of each state code on the plot: PULL_DOWN between CAL and HOLD
COLUMNS = ["time_ns", "state", "count", "code", "pull_down_count", "drive_code"]


def read(path):
    """Columns of the trace; a missing column, a bad value or a time that runs backwards is refused."""
    from .corner import BenchError
    with open(path) as source:
        lines = [line.strip() for line in source if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != COLUMNS:
        raise BenchError(f"{path}: the header is not {','.join(COLUMNS)}")
    try:
        rows = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(COLUMNS):
        raise BenchError(f"{path}: fewer than two rows, or rows of the wrong width")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not rise")
    if np.any((rows[:, 1] < 0) | (rows[:, 1] >= len(STATES))):
        raise BenchError(f"{path}: a state code out of range")
    return {name: rows[:, index] for index, name in enumerate(COLUMNS)}


def plot(csv, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = read(csv)
    time = np.append(trace["time_ns"], trace["time_ns"][-1] + 20.0)
    figure, (fins, states) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True,
                                          gridspec_kw={"height_ratios": [2.2, 1]})
    fins.step(time, np.append(2 * trace["count"], 2 * trace["count"][-1]), where="post",
              label="replica fins (2 x count)")
    fins.step(time, np.append(trace["code"], trace["code"][-1]), where="post", label="held word E")
    fins.step(time, np.append(2 * trace["pull_down_count"], 2 * trace["pull_down_count"][-1]), where="post",
              label="NMOS replica fins (2 x count)")
    fins.step(time, np.append(trace["drive_code"], trace["drive_code"][-1]), where="post", label="held word F")
    fins.set_ylabel("fins")
    fins.legend(loc="lower right", fontsize=8)
    fins.grid(alpha=0.3)
    fins.set_title("munodt_logic RTL in Icarus on the tt replica model (logic bench, case test_process tt)",
                   fontsize=9)
    rows = np.array(ORDER)[trace["state"].astype(int)]
    states.step(time, np.append(rows, rows[-1]), where="post", color="tab:green")
    states.set_yticks(range(7))
    states.set_yticklabels([STATES[ORDER.index(row)] for row in range(7)], fontsize=7)
    states.set_xlabel("time from reset release (ns)")
    states.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    plot(sys.argv[1], sys.argv[2])
