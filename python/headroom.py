import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import net_resistance as netlist  # noqa: E402
import wrdata  # noqa: E402
from wrdata import InputError  # noqa: E402

BANDS = [  # file stem, tone frequency (Hz)
    ("headroom_band0", 3.432e9),
    ("headroom_band1", 3.960e9),
    ("headroom_band2", 4.488e9),
]
OPERATING_POINT = "headroom_op"
SATURATION = "headroom_vdsat.txt"  # ngspice's show table of every MOSFET's vdsat
DEVICES = {"m1": "m1", "m2": "m2", "m5": "m5", "m6": "m6", "m7": "m7", "feed": "vb2_feed"}  # column suffix, figure name
NFETS = ("m1", "m2", "m5", "m6", "m7")
INDUCTORS = ("i_l1", "i_l2", "i_l3", "i_l4")
OP_COLUMNS = {"vdsat_feed": wrdata.REAL, **{name: wrdata.REAL for name in INDUCTORS}}
# m.xdut.xcore.x12.msky130_fd_pr__nfet_01v8, which show cuts to m.xdut.xcore.x12.msk
CORE_DEVICE = re.compile(r"^m\.xdut\.xcore\.([0-9a-z_]+)(\.|$)")
BAND_COLUMNS = {f"vds_{device}": wrdata.REAL for device in DEVICES}
SAMPLES_PER_PERIOD = 20


def positive(text):
    value = float(text)
    if not np.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def cycles(text):
    value = int(text)
    if value < 2 or value % 2:
        raise argparse.ArgumentTypeError(f"{text} is not an even count of at least 2")
    return value


def window(time, values, start, stop):
    inside = (time > start) & (time < stop)
    return np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))


def stage_currents(point):
    # ngspice counts an inductor's current from its first node to its second. L3 runs from the tank
    # to the midpoint, so M1's drain current flows through it backwards and M6 takes the rest of L2's.
    return {
        "m1": point["i_l1"],
        "m2": point["i_l2"],
        "m6": point["i_l2"] + point["i_l3"],
        "m5": point["i_l4"],
    }


def read_show_table(path):
    """Each device's vdsat from ngspice's show table: blocks of a device line, then a model line,
    then one line a parameter, each with one column a device."""
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    values = {}
    devices = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0] == "device":
            devices = [token.lower() for token in tokens[1:]]
        elif tokens[0] == "vdsat":
            if devices is None:
                raise InputError(f"{path}: line {number}: vdsat before any device line")
            if len(tokens) - 1 != len(devices):
                raise InputError(f"{path}: line {number}: {len(tokens) - 1} values for {len(devices)} devices")
            for device, text in zip(devices, tokens[1:]):
                try:
                    value = float(text)
                except ValueError:
                    raise InputError(f"{path}: line {number}: vdsat of {device} is {text!r}, not a number")
                if device in values:
                    raise InputError(f"{path}: line {number}: {device} appears twice")
                values[device] = value
            devices = None
    if not values:
        raise InputError(f"{path}: no vdsat line")
    return values


def core_saturation(folder, schematic):
    """Largest vdsat among the pieces of each stack nfet of the core, the one with least headroom.

    An extracted core numbers its pieces (X0, X1, ...), so each piece is named after the schematic
    device whose model and terminal nets it shares; a schematic core keeps its own names.
    """
    path = folder / SATURATION
    table = read_show_table(path)
    core = netlist.read_subckt(folder / "cells.spice")
    names = netlist.assign(core, netlist.read_subckt(schematic))
    largest = {}
    for device, value in table.items():
        match = CORE_DEVICE.match(device)
        if not match:
            continue
        if not match[2]:
            raise InputError(f"{path}: {device} is cut short before the end of its instance name")
        instance = match[1]
        if instance not in names:
            raise InputError(f"{path}: {device} is no instance of reuband_core in cells.spice")
        group = names[instance]
        largest[group] = max(largest.get(group, value), value)
    saturation = {}
    for device in NFETS:
        if f"x{device}" not in largest:
            raise InputError(f"{path}: no piece of x{device} of reuband_core")
        if largest[f"x{device}"] <= 0:
            raise InputError(f"{path}: vdsat of x{device} is {largest[f'x{device}']:g} V, not positive")
        saturation[f"vdsat_{device}"] = largest[f"x{device}"]
    return saturation


def read_operating_point(folder, schematic=netlist.SCHEMATIC):
    table = wrdata.read(folder / f"{OPERATING_POINT}.txt", "point", OP_COLUMNS, min_rows=1)
    if len(table.scale) != 1:
        table.fail(f"{len(table.scale)} rows, exactly one operating point expected")
    point = {name: float(table[name][0]) for name in table.names}

    # The pfet's saturation voltage may be given with either sign, the nfets' only as positive.
    point.update(core_saturation(folder, schematic))
    point["vdsat_feed"] = abs(point["vdsat_feed"])
    if point["vdsat_feed"] == 0:
        table.fail("vdsat_feed is zero")
    return table, point


def least_vds(folder, stem, frequency, args):
    """Least drain-source voltage of every device over the last whole cycles of the tone."""
    table = wrdata.read(folder / f"{stem}.txt", "time", BAND_COLUMNS, increasing=False)
    time = table.scale
    period = 1 / frequency
    stop = time[-1]
    start = stop - args.cycles * period
    if start < time[0]:
        table.fail(f"record holds {(stop - time[0]) / period:.1f} periods of the {frequency / 1e9:.3f} GHz tone, "
                   f"{args.cycles} needed")
    if np.count_nonzero(time > start) < args.cycles * SAMPLES_PER_PERIOD:
        table.fail(f"fewer than {SAMPLES_PER_PERIOD} samples a period in the last {args.cycles} periods")

    middle = start + args.cycles // 2 * period
    least = {}
    for device in DEVICES:
        vds = table[f"vds_{device}"]
        early = np.min(window(time, vds, start, middle))
        late = np.min(window(time, vds, middle, stop))
        if abs(early - late) > args.drift:
            table.fail(f"vds_{device} is not steady: its least value moves by {abs(early - late) * 1e3:.2f} mV "
                       f"between the two halves of the last {args.cycles} periods")
        least[device] = min(early, late)
    return least


def measure(argv=None):
    parser = argparse.ArgumentParser(description="VDS - Vdsat of the stack devices and the vb2 feed under a tone "
                                                 "at each band centre, and each stage's DC current.")
    wrdata.folder_argument(parser)
    parser.add_argument("--cycles", type=cycles, default=8,
                        help="steady tone periods at the end of each record, an even count (default 8)")
    parser.add_argument("--drift", type=positive, default=1e-3,
                        help="largest change in V of a least VDS between the halves of those periods (default 1e-3)")
    parser.add_argument("--min-current", type=positive, default=1e-6,
                        help="least DC current of a stage that is on, in A (default 1e-6)")
    parser.add_argument("--schematic", default=str(netlist.SCHEMATIC), help="schematic of reuband_core")
    args = parser.parse_args(argv)
    folder = wrdata.run_folder(args)

    table, point = read_operating_point(folder, args.schematic)
    currents = stage_currents(point)
    for stage, current in currents.items():
        if current < args.min_current:
            table.fail(f"stage {stage} draws {current:.3g} A, below {args.min_current:g} A, "
                       f"so it is off or an inductor current has the wrong sign")

    bands = [least_vds(folder, stem, frequency, args) for stem, frequency in BANDS]

    # HEADROOM, LEAST OVER THE BANDS
    figures = {}
    for device, name in DEVICES.items():
        least = min(band[device] for band in bands)
        figures[f"headroom_{name}_mv"] = (least - point[f"vdsat_{device}"]) * 1e3
    figures["headroom_min_mv"] = min(figures.values())

    figures.update({f"current_{stage}_ma": current * 1e3 for stage, current in currents.items()})
    return figures


def main(argv=None):
    return wrdata.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
