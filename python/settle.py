import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

FINAL_SHARE = 0.02
STEADY_SHARE = 0.10
STEADY_SAMPLES = 3


def number(text):
    value = float(text)
    if not np.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def positive(text):
    value = number(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def stage_name(column):
    name = re.sub(r"[^0-9A-Za-z_]+", "_", column).strip("_")
    if name.startswith("i_"):
        name = name[2:]
    return name


def tail(time, values, start):
    inside = time > start
    times = np.concatenate(([start], time[inside]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside]))
    return times, samples


def settle_time(time, current, final, band, release):
    error = current - final
    outside = (time >= release) & (np.abs(error) > band)
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]

    # The band edge is crossed between the last sample outside and the next one.
    edge = band if error[last] > 0 else -band
    share = (error[last] - edge) / (error[last] - error[last + 1])
    crossing = time[last] + share * (time[last + 1] - time[last])
    return crossing - release


def measure(argv=None):
    parser = argparse.ArgumentParser(description="Settling of every stage's bias current after power-down release.")
    wrdata.folder_argument(parser)
    parser.add_argument("--file", default="wake.txt", help="transient of the bias currents (default wake.txt)")
    parser.add_argument("--release", type=number, required=True, help="time of the power-down release in s")
    parser.add_argument("--tol", type=positive, default=0.02, help="settling band relative to final (default 0.02)")
    parser.add_argument("--min-current", type=positive, default=1e-6,
                        help="least final current of a stage that is on, in A (default 1e-6)")
    args = parser.parse_args(argv)
    folder = wrdata.run_folder(args)

    table = wrdata.read(folder / args.file, "time", min_rows=STEADY_SAMPLES + 1, increasing=False)
    time = table.scale
    span = time[-1] - time[0]
    if not time[0] <= args.release < time[-1]:
        table.fail(f"release at {args.release:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    steady_start = time[-1] - STEADY_SHARE * span
    if args.release >= steady_start:
        table.fail(f"record ends {time[-1] - args.release:g} s after the release, too soon to judge settling")
    if np.count_nonzero(time > steady_start) < STEADY_SAMPLES:
        table.fail(f"fewer than {STEADY_SAMPLES} samples in the last {STEADY_SHARE:.0%} of the record")

    names = {}
    for column in table.names:
        name = stage_name(column)
        if not name or name in names.values():
            table.fail(f"column {column} gives no distinct stage name")
        names[column] = name

    stages = {}
    for column, name in names.items():
        current = table[column]

        # final value: time average over the last 2% of the record
        times, samples = tail(time, current, time[-1] - FINAL_SHARE * span)
        final = np.trapezoid(samples, times) / (times[-1] - times[0])
        if abs(final) < args.min_current:
            table.fail(f"{column} ends at {final:.3g} A, below {args.min_current:g} A, so the stage never turned on")

        movement = np.ptp(tail(time, current, steady_start)[1])
        if movement > args.tol / 4 * abs(final):
            table.fail(f"{column} still moves by {movement / abs(final):.2%} of its final value "
                       f"in the last {STEADY_SHARE:.0%} of the record")

        stages[name] = settle_time(time, current, final, args.tol * abs(final), args.release)

    figures = {"settle_ns": max(stages.values()) * 1e9}
    figures.update({f"settle_{name}_ns": value * 1e9 for name, value in stages.items()})
    return figures


def main(argv=None):
    return wrdata.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
