import argparse
import re
import sys
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

sys.path.insert(0, str(Path(__file__).resolve().parent))
import net_resistance as netlist  # noqa: E402
import wrdata  # noqa: E402

TOTAL = "onoise_spectrum"
INPUT = "inoise_spectrum"
SOURCE = "src"
# sub-terms of a device whose own total is listed too
PART = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_thermal|_1overf)$")
DEVICE = re.compile(r"^onoise(\.m\.|_r\.|_r|\.)(.+)$")
CORE = "xdut.xcore."


def positive(text):
    value = float(text)
    if not np.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def core_instance(name):
    """The core's own instance that a noise column belongs to, or None outside the core."""
    body = DEVICE.match(name)[2]
    return body[len(CORE):].split(".", 1)[0] if body.startswith(CORE) else None


def core_groups(core, schematic):
    """Group of every noisy element of the core: its schematic device, or wire_<net> for a wire."""
    groups = netlist.assign(core, schematic)
    for wire in core.wires():
        nets = {netlist.net_of(node) for node in wire.nodes}
        if len(nets) != 1:
            core.fail(f"line {wire.line}: wire {wire.name} joins the nets {' and '.join(sorted(nets))}")
        groups[wire.name] = "wire_" + nets.pop()
    return groups


def label(name, groups=None):
    """onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 becomes core_xm1.

    With groups from core_groups, every column of a core instance takes the label of its group,
    so the fingers of an extracted device and the pieces of a wire add up under one name.
    """
    instance = core_instance(name)
    if groups is not None and instance is not None:
        return "core_" + re.sub(r"[^0-9A-Za-z]+", "_", groups[instance]).strip("_")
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
    parser.add_argument("--rs", type=positive, default=50.0, help="source resistance in ohm (default 50)")
    parser.add_argument("--t0", type=positive, default=290.0, help="source temperature in K (default 290)")
    parser.add_argument("--cells", default="cells.spice", help="netlists of the cells as simulated, in the run folder")
    parser.add_argument("--schematic", default=str(netlist.SCHEMATIC), help="schematic of reuband_core")
    args = parser.parse_args(argv)
    folder = wrdata.run_folder(args)

    table = wrdata.read(folder / args.file, "frequency", None, min_rows=1)
    table.require_span(args.frequency, args.frequency)
    for name in (TOTAL, INPUT):
        if name not in table.names:
            table.fail(f"no {name} column")
    devices = [name for name in table.names if DEVICE.match(name) and name != TOTAL and not PART.search(name)]

    def power(name):
        return float(np.interp(table.clip(args.frequency), table.scale, table[name] ** 2))

    output = power(TOTAL)
    referred = power(INPUT)
    if output <= 0 or referred <= 0:
        table.fail(f"{TOTAL} or {INPUT} is not positive")

    # CORE GROUPS
    groups = None
    inside = [name for name in devices if core_instance(name) is not None]
    if inside:
        core = netlist.read_subckt(folder / args.cells)
        groups = core_groups(core, netlist.read_subckt(args.schematic))
        for name in inside:
            if core_instance(name) not in groups:
                core.fail(f"noise column {name} belongs to {core_instance(name)}, "
                          f"which is no device or wire of {core.name}")

    device_power = {}
    for name in devices:
        group = label(name, groups)
        device_power[group] = device_power.get(group, 0.0) + power(name)

    # The bench's source resistor is noiseless, so its 4 k T0 Rs is added here, carried to the
    # output by the gain onoise / inoise. A source that made noise in the run would count twice.
    if device_power.pop(SOURCE, 0.0) > 1e-6 * output:
        table.fail(f"the source resistor makes noise in the run, but its {args.t0:g} K share is added here")
    if not device_power:
        table.fail("no device noise columns, so the run had no summary points")
    source = 4 * BOLTZMANN * args.t0 * args.rs * output / referred
    total = output + source
    shares = {name: 100 * value / total for name, value in device_power.items()}
    shares[SOURCE] = 100 * source / total

    # A share sum far from 100 % means a device was missed or counted twice.
    summed = sum(shares.values())
    if abs(summed - 100) > 2:
        table.fail(f"device shares add up to {summed:.1f} %, not 100 %")

    # Each device's term of F - 1 is its output noise power over the source's.
    figures = {}
    for name, value in sorted(shares.items(), key=lambda item: -item[1]):
        if value < args.least:
            continue
        figures[f"share_{name}_pct"] = value
        if name != SOURCE:
            figures[f"term_{name}"] = device_power[name] / source
    figures["share_sum_pct"] = summed
    return figures


def main(argv=None):
    return wrdata.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
