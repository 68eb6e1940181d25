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

    Returns (code, start time, end time, known start) for each interval. The last interval
    ends with the record.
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
            kept[-1][2] = end
        else:
            kept.append([int(code[start]), begin, end])

    # With open_start the first run counts from the record's start, for a record that opens
    # in the pass-through state, whose step code is already that of the first step.
    first = 0 if open_start else 1
    return [(*entry, index >= first) for index, entry in enumerate(kept)]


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
    parser = argparse.ArgumentParser(description="Transducer gain of the whole macro over the test-mode band steps, "
                                                 "each read from the one tone that the step carries.")
    wrdata.folder_argument(parser)
    parser.add_argument("--file", default="whole.txt", help="transient of the whole macro (default whole.txt)")
    parser.add_argument("--freqs", type=frequency_list, default=[3.432e9, 3.960e9, 4.488e9],
                        help="tone of each step code in Hz, comma separated (default 3.432e9,3.960e9,4.488e9)")
    parser.add_argument("--isolation-db", type=positive, default=20.0,
                        help="every other listed tone must lie this far below a step's own tone (default 20)")
    parser.add_argument("--pavail-dbm", type=number, default=-30.0,
                        help="available power of each tone in dBm (default -30)")
    parser.add_argument("--rl", type=positive, default=50.0, help="load resistance in ohm (default 50)")
    parser.add_argument("--settle", type=positive, default=150e-9,
                        help="time from the start of each step to its analysis window in s (default 150e-9)")
    parser.add_argument("--window", type=positive, default=50e-9,
                        help="length of the analysis window in s (default 50e-9)")
    parser.add_argument("--supply", type=positive, default=1.8, help="logic high level in V (default 1.8)")
    parser.add_argument("--glitch", type=positive, default=1e-9,
                        help="code runs shorter than this in s are taken as part of a transition (default 1e-9)")
    parser.add_argument("--open-start", action="store_true",
                        help="the record opens in the first step, which then counts from the record's start")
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
            table.fail(f"no interval of step code {step} with a known start")
        _, begin, end, _ = found[0]
        opening, closing = begin + args.settle, begin + args.settle + args.window
        if closing > end:
            ending = "the record ends" if found[0] is intervals[-1] else f"step {step} ends"
            table.fail(f"{ending} {end - begin:.3g} s after the step's start, before its window from "
                       f"{args.settle:g} to {args.settle + args.window:g} s closes")

        inside = slice(np.searchsorted(time, opening), np.searchsorted(time, closing, side="right"))
        count = inside.stop - inside.start
        if count < SAMPLES_PER_PERIOD * args.window * highest:
            table.fail(f"step {step} has {count} samples in its window, fewer than "
                       f"{SAMPLES_PER_PERIOD} per period at {highest / 1e9:g} GHz")

        # Every listed tone is fitted, so a leftover of another step's tone is separated
        # exactly. It must stay well below the step's own tone, because a second tone in the
        # step puts third-order products on the measured one (Design review, R27).
        amplitudes = fit(time[inside], table["v(rfout)"][inside], args.freqs)
        amplitude = amplitudes[step]
        others = [(level, tone) for index, (level, tone) in enumerate(zip(amplitudes, args.freqs)) if index != step]
        if others:
            level, tone = max(others)
            if amplitude > 0 and level > 0:
                below = 20 * np.log10(amplitude / level)
            else:
                below = np.inf if amplitude > 0 else -np.inf
            if below < args.isolation_db:
                table.fail(f"step {step} carries {tone / 1e9:g} GHz {below:.1f} dB below its own tone at "
                           f"{frequency / 1e9:g} GHz, less than {args.isolation_db:g} dB, so it does not hold one tone")
        delivered = amplitude ** 2 / (2 * args.rl)
        figures[f"gain_{round(frequency / 1e6)}_db"] = float(10 * np.log10(delivered / available))

    figures["gain_min_db"] = min(figures.values())
    return figures


def main(argv=None):
    return wrdata.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
