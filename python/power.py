import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

COLUMNS = {"v(vdd)": wrdata.REAL, "i(vdd)": wrdata.REAL}


def number(text):
    value = float(text)
    if not np.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def measure(argv=None):
    parser = argparse.ArgumentParser(description="Supply power in normal and test mode, and supply current in power-down.")
    wrdata.folder_argument(parser)
    parser.add_argument("--file", default="power.txt", help="transient of v(vdd) and i(vdd) (default power.txt)")
    parser.add_argument("--normal", type=number, nargs=2, metavar=("START", "STOP"), required=True,
                        help="window in normal mode, in s")
    parser.add_argument("--test", type=number, nargs=2, metavar=("START", "STOP"), required=True,
                        help="window in test mode, in s")
    parser.add_argument("--pd", type=number, nargs=2, metavar=("START", "STOP"), action="append", required=True,
                        help="window in one power-down state, in s; give one for each state")
    args = parser.parse_args(argv)
    folder = wrdata.run_folder(args)

    table = wrdata.read(folder / args.file, "time", COLUMNS, increasing=False)

    # i(vdd) flows into the source's positive terminal, so the supplied current is its negative.
    supplied = -table["i(vdd)"]
    power = table["v(vdd)"] * supplied
    figures = {
        "normal_mw": table.average(power, *args.normal, "normal-mode window") * 1e3,
        "test_mw": table.average(power, *args.test, "test-mode window") * 1e3,
    }
    figures["supply_mw"] = max(figures["normal_mw"], figures["test_mw"])

    states = []
    for index, window in enumerate(args.pd):
        what = f"power-down window {index}"
        average = table.average(supplied, *window, what)

        # Ringing between samples, as the trapezoidal rule leaves after an edge, swamps a current this small.
        inside = (table.scale >= window[0]) & (table.scale <= window[1])
        step = np.median(np.abs(np.diff(supplied[inside])))
        if step > abs(average):
            table.fail(f"in the {what} the current moves by {step:.3g} A between samples, "
                       f"more than its average of {average:.3g} A, so the transient rings")
        states.append(average * 1e6)
    figures["pd_ua"] = max(states)
    figures.update({f"pd{index}_ua": value for index, value in enumerate(states)})
    return figures


def main(argv=None):
    return wrdata.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
