import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

TOTAL = "onoise_spectrum"
# sub-terms of a device whose own total is listed too
PART = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_thermal|_1overf)$")
DEVICE = re.compile(r"^onoise(\.m\.|_r\.|_r|\.)(.+)$")


def positive(text):
    value = float(text)
    if not np.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def label(name):
    """onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 becomes core_xm1."""
    body = DEVICE.match(name)[2]
    body = re.sub(r"\.[mr]sky130_fd_pr__\w+$", "", body)
    body = re.sub(r"\.x0\.rbody$", "", body)
    body = re.sub(r"^xdut\.", "", body)
    body = re.sub(r"^x(core|bias|det)\.", r"\1_", body)
    return re.sub(r"[^0-9A-Za-z]+", "_", body).strip("_")


def measure(argv=None):
    parser = argparse.ArgumentParser(description="Each device's share of the output noise power at one frequency.")
    wrdata.folder_argument(parser)
    parser.add_argument("--file", default="noise_share.txt", help="noise1 plot written with wrdata all")
    parser.add_argument("--frequency", type=positive, default=3.432e9, help="frequency in Hz (default 3.432e9)")
    parser.add_argument("--least", type=positive, default=0.5, help="smallest share printed, in percent (default 0.5)")
    args = parser.parse_args(argv)
    folder = wrdata.run_folder(args)

    table = wrdata.read(folder / args.file, "frequency", None, min_rows=1)
    table.require_span(args.frequency, args.frequency)
    if TOTAL not in table.names:
        table.fail(f"no {TOTAL} column")
    devices = [name for name in table.names if DEVICE.match(name) and name != TOTAL and not PART.search(name)]
    if not devices:
        table.fail("no device noise columns, so the run had no summary points")

    def power(name):
        return float(np.interp(table.clip(args.frequency), table.scale, table[name] ** 2))

    total = power(TOTAL)
    if total <= 0:
        table.fail(f"{TOTAL} is not positive")
    shares = {label(name): 100 * power(name) / total for name in devices}

    # A share sum far from 100 % means a device was missed or counted twice.
    summed = sum(shares.values())
    if abs(summed - 100) > 2:
        table.fail(f"device shares add up to {summed:.1f} %, not 100 %")

    figures = {f"share_{name}_pct": value for name, value in sorted(shares.items(), key=lambda item: -item[1])
               if value >= args.least}
    figures["share_sum_pct"] = summed
    return figures


def main(argv=None):
    return wrdata.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
