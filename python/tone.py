import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

COLUMNS = {"v(rfout)": wrdata.REAL, "v(step0)": wrdata.REAL, "v(step1)": wrdata.REAL}
SAMPLES_PER_PERIOD = 20
CONDITION_LIMIT = 1e3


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


def frequency_list(text):
    values = [positive(part) for part in text.split(",")]
    if not 1 <= len(values) <= 4:
        raise argparse.ArgumentTypeError("give one to four frequencies, one for each step code")
    if len({round(value / 1e6) for value in values}) != len(values):
        raise argparse.ArgumentTypeError("frequencies must differ by at least 1 MHz")
    return values


def runs(time, code, glitch, open_start=False):
    """Split the record into intervals of constant step code.

    Returns (code, first sample, last sample, complete) for each interval.
    """
    changes = np.flatnonzero(np.diff(code)) + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes - 1, [len(code) - 1]))

    # The two bits do not switch at exactly the same instant, so a step change can pass
    # through another code for a few picoseconds. Runs shorter than glitch are dropped,
    # and the runs on either side are merged when they hold the same code.
    kept = []
    for index, (start, stop) in enumerate(zip(starts, stops)):
        begin = time[start] if start == 0 else 0.5 * (time[start - 1] + time[start])
        end = time[stop] if stop == len(code) - 1 else 0.5 * (time[stop] + time[stop + 1])
        edge = index in (0, len(starts) - 1)
        if end - begin < glitch and not edge:
            continue
        if kept and kept[-1][0] == code[start]:
            kept[-1][2] = stop
        else:
            kept.append([int(code[start]), start, stop])

    # With open_start the first run counts from the record's start, for a record that opens
    # in the pass-through state, whose step code is already that of the first step.
    last = len(kept) - 1
    first = 0 if open_start else 1
    return [(value, start, stop, first <= index < last) for index, (value, start, stop) in enumerate(kept)]


def fit(time, values, frequencies):
    """Least-squares fit of DC and every tone, weighted by each sample's share of time."""
    weights = np.zeros_like(time)
    steps = np.diff(time)
    weights[:-1] += 0.5 * steps
    weights[1:] += 0.5 * steps
    root = np.sqrt(weights / weights.sum())

    phase = 2 * np.pi * np.outer(time - time[-1], frequencies)
    basis = np.column_stack([np.ones_like(time), np.cos(phase), np.sin(phase)])
    weighted = basis * root[:, None]
    if np.linalg.cond(weighted) > CONDITION_LIMIT:
        raise wrdata.InputError("the tones cannot be told apart in the window, so widen it")
    solution = np.linalg.lstsq(weighted, values * root, rcond=None)[0]
    count = len(frequencies)
    return np.hypot(solution[1:1 + count], solution[1 + count:])


def measure(argv=None):
    parser = argparse.ArgumentParser(description="Transducer gain of the whole macro over the test-mode band steps.")
    wrdata.folder_argument(parser)
    parser.add_argument("--file", default="whole.txt", help="transient of the whole macro (default whole.txt)")
    parser.add_argument("--freqs", type=frequency_list, default=[3.432e9, 3.960e9, 4.488e9],
                        help="tone of each step code in Hz, comma separated (default 3.432e9,3.960e9,4.488e9)")
    parser.add_argument("--pavail-dbm", type=number, default=-30.0,
                        help="available power of each tone in dBm (default -30)")
    parser.add_argument("--rl", type=positive, default=50.0, help="load resistance in ohm (default 50)")
    parser.add_argument("--window", type=positive, default=100e-9,
                        help="analysis window at the end of each step in s (default 100e-9)")
    parser.add_argument("--supply", type=positive, default=1.8, help="logic high level in V (default 1.8)")
    parser.add_argument("--glitch", type=positive, default=1e-9,
                        help="code runs shorter than this in s are taken as part of a transition (default 1e-9)")
    parser.add_argument("--open-start", action="store_true",
                        help="the record opens inside the first step, which then counts as complete at its end")
    args = parser.parse_args(argv)
    folder = wrdata.run_folder(args)

    table = wrdata.read(folder / args.file, "time", COLUMNS, increasing=False)
    time = table.scale
    threshold = args.supply / 2
    code = 2 * (table["v(step1)"] > threshold) + (table["v(step0)"] > threshold)
    intervals = runs(time, code, args.glitch, args.open_start)

    spacing = np.min(np.diff(np.sort([0.0, *args.freqs])))
    if spacing * args.window < 1:
        raise wrdata.InputError(f"a {args.window:g} s window cannot resolve tones {spacing:g} Hz apart")

    available = 1e-3 * 10 ** (args.pavail_dbm / 10)
    highest = max(args.freqs)
    figures = {}
    for step, frequency in enumerate(args.freqs):
        found = [interval for interval in intervals if interval[0] == step and interval[3]]
        if not found:
            table.fail(f"no complete interval of step code {step}")
        _, start, stop, _ = found[0]
        length = time[stop] - time[start]
        if args.window > length:
            table.fail(f"window of {args.window:g} s is longer than step {step}, which lasts {length:g} s")

        inside = slice(np.searchsorted(time, time[stop] - args.window), stop + 1)
        count = inside.stop - inside.start
        if count < SAMPLES_PER_PERIOD * args.window * highest:
            table.fail(f"step {step} has {count} samples in its window, fewer than "
                       f"{SAMPLES_PER_PERIOD} per period at {highest / 1e9:g} GHz")

        amplitude = fit(time[inside], table["v(rfout)"][inside], args.freqs)[step]
        delivered = amplitude ** 2 / (2 * args.rl)
        figures[f"gain_{round(frequency / 1e6)}_db"] = float(10 * np.log10(delivered / available))

    figures["gain_min_db"] = min(figures.values())
    return figures


def main(argv=None):
    return wrdata.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
