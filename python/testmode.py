import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

BANDS = [  # file stem, tone (Hz)
    ("testmode_band0", 3.432e9),
    ("testmode_band1", 3.960e9),
    ("testmode_band2", 4.488e9),
]
MONITOR = "testmode_monitor"
COLUMNS = {"v(atest)": wrdata.REAL}


def number(text):
    value = float(text)
    if not np.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def measure(argv=None):
    parser = argparse.ArgumentParser(description="Test output rise with a tone in each band, and the bias monitor.")
    wrdata.folder_argument(parser)
    window = {"type": number, "nargs": 2, "metavar": ("START", "STOP"), "required": True}
    parser.add_argument("--quiet", **window, help="window with no tone in each band run, in s")
    parser.add_argument("--tone", **window, help="window with the tone in each band run, in s")
    parser.add_argument("--monitor-band", **window, help="window of the monitor run in a band step, in s")
    parser.add_argument("--monitor-pd", **window, help="window of the monitor run in the PD step, in s")
    args = parser.parse_args(argv)
    folder = wrdata.run_folder(args)

    # The quiet window must end before the tone window starts, or part of the tone is taken as quiet.
    if args.quiet[1] > args.tone[0]:
        raise wrdata.InputError("the quiet window must end before the tone window starts")

    figures = {}
    for stem, tone in BANDS:
        table = wrdata.read(folder / f"{stem}.txt", "time", COLUMNS, increasing=False)
        quiet = table.average("v(atest)", *args.quiet, "quiet window")
        loud = table.average("v(atest)", *args.tone, "tone window")
        figures[f"rise_{round(tone / 1e6)}_mv"] = (loud - quiet) * 1e3
    figures["rise_min_mv"] = min(figures.values())

    monitor = wrdata.read(folder / f"{MONITOR}.txt", "time", COLUMNS, increasing=False)
    figures["monitor_band_mv"] = monitor.average("v(atest)", *args.monitor_band, "band-step window") * 1e3
    figures["monitor_pd_mv"] = monitor.average("v(atest)", *args.monitor_pd, "PD-step window") * 1e3
    return figures


def main(argv=None):
    return wrdata.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
