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


def window(time, values, start, stop):
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return times, samples


def on_periods(table, releases, power_downs):
    """Pair every release with the end of its own on-period."""
    time = table.scale
    for release in releases:
        if not time[0] <= release < time[-1]:
            table.fail(f"release at {release:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    if len(set(releases)) != len(releases):
        table.fail("the same release time is given twice")
    for power_down in power_downs:
        if not releases[0] < power_down <= time[-1]:
            table.fail(f"power-down at {power_down:g} s lies outside the on-periods "
                       f"({releases[0]:g} to {time[-1]:g} s)")

    if set(power_downs) & set(releases):
        table.fail("a power-down is given at a release time")

    periods = []
    for index, release in enumerate(releases):
        following = releases[index + 1] if index + 1 < len(releases) else np.inf
        ends = [power_down for power_down in power_downs if release < power_down < following]
        if len(ends) > 1:
            table.fail(f"{len(ends)} power-downs follow the release at {release:g} s, at most one is allowed")
        if not ends and np.isfinite(following):
            table.fail(f"no power-down between the releases at {release:g} s and {following:g} s")
        periods.append((release, ends[0] if ends else time[-1]))
    return periods


def settle_time(time, current, final, band, release, end):
    error = current - final
    outside = (time >= release) & (time <= end) & (np.abs(error) > band)
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]

    # The band edge is crossed between the last sample outside and the next one.
    edge = band if error[last] > 0 else -band
    share = (error[last] - edge) / (error[last] - error[last + 1])
    crossing = time[last] + share * (time[last + 1] - time[last])
    return crossing - release


def judge(table, column, period, args):
    time = table.scale
    current = table[column]
    release, end = period
    span = end - release
    where = f"after the release at {release:g} s"

    # final value: time average over the last 2% of the on-period
    times, samples = window(time, current, end - FINAL_SHARE * span, end)
    final = np.trapezoid(samples, times) / (times[-1] - times[0])
    if abs(final) < args.min_current:
        table.fail(f"{column} ends at {final:.3g} A {where}, below {args.min_current:g} A, "
                   f"so the stage never turned on")

    # A stage that still carries current at a release was never powered down, so its settling means nothing.
    before = current[np.searchsorted(time, release, side="right") - 1]
    if abs(before) > args.tol * abs(final):
        table.fail(f"{column} carries {before / abs(final):.1%} of its final current at the release "
                   f"at {release:g} s, so the stage was not powered down")

    movement = np.ptp(window(time, current, end - STEADY_SHARE * span, end)[1])
    if movement > args.tol / 4 * abs(final):
        table.fail(f"{column} still moves by {movement / abs(final):.2%} of its final value "
                   f"in the last {STEADY_SHARE:.0%} of the on-period {where}")

    return settle_time(time, current, final, args.tol * abs(final), release, end)


def measure(argv=None):
    parser = argparse.ArgumentParser(description="Settling of every stage's bias current after each power-down release.")
    wrdata.folder_argument(parser)
    parser.add_argument("--file", default="wake.txt", help="transient of the bias currents (default wake.txt)")
    parser.add_argument("--release", type=number, action="append", required=True,
                        help="time of a power-down release in s, once for every release")
    parser.add_argument("--power-down", type=number, action="append", default=[],
                        help="time at which power-down is asserted again in s, once between every two releases")
    parser.add_argument("--tol", type=positive, default=0.02, help="settling band relative to final (default 0.02)")
    parser.add_argument("--min-current", type=positive, default=1e-6,
                        help="least final current of a stage that is on, in A (default 1e-6)")
    args = parser.parse_args(argv)
    folder = wrdata.run_folder(args)

    table = wrdata.read(folder / args.file, "time", min_rows=STEADY_SAMPLES + 1, increasing=False)
    time = table.scale
    periods = on_periods(table, sorted(args.release), sorted(args.power_down))
    for release, end in periods:
        steady_start = end - STEADY_SHARE * (end - release)
        if np.count_nonzero((time > steady_start) & (time < end)) < STEADY_SAMPLES:
            table.fail(f"fewer than {STEADY_SAMPLES} samples in the last {STEADY_SHARE:.0%} "
                       f"of the on-period after the release at {release:g} s")

    names = {}
    for column in table.names:
        name = stage_name(column)
        if not name or name in names.values():
            table.fail(f"column {column} gives no distinct stage name")
        names[column] = name

    # settle time of every stage after every release, in ns
    settle = {name: [judge(table, column, period, args) * 1e9 for period in periods] for column, name in names.items()}

    figures = {"settle_ns": max(max(times) for times in settle.values())}
    if len(periods) > 1:
        for index in range(len(periods)):
            figures[f"settle_wake{index + 1}_ns"] = max(times[index] for times in settle.values())
    for name, times in settle.items():
        figures[f"settle_{name}_ns"] = max(times)
        if len(periods) > 1:
            figures.update({f"settle_{name}_wake{index + 1}_ns": value for index, value in enumerate(times)})

    wakes = len(periods) if len(periods) > 1 else 0
    if len(figures) != 1 + wakes + len(settle) * (1 + wakes):
        table.fail("a stage name clashes with the name of another figure")
    return figures


def main(argv=None):
    return wrdata.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
