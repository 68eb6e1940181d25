import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sparam  # noqa: E402
import wrdata  # noqa: E402
from model_bench import BenchError, environment, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sparam.sp"
CORE = "reuband_core"
NETS = ("vss", "mid")
GROUNDED = "1m"  # ohm
TITLE = "reuband S-parameters with the vss and mid route resistance of the core at 1 milliohm"
STATES = {band[0]: band[0].removeprefix("sp_") for band in sparam.BANDS} | {sparam.POWER_DOWN: "pd"}
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpf])?(?:ohms?)?", re.IGNORECASE)


# NETLIST

def statements(lines):
    """Index ranges of the netlist's statements, each a line with its + continuations."""
    spans = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("+") and spans:
            spans[-1][1] = index + 1
        else:
            spans.append([index, index + 1])
    return spans


def tokens_of(lines, span):
    parts = [lines[span[0]]] + [lines[index].lstrip()[1:] for index in range(span[0] + 1, span[1])]
    return " ".join(part.split("$", 1)[0] for part in parts).split()


def net_of(node):
    """vss__label6xt57 is a piece of net vss in a netlist extracted with resistance."""
    return node.lower().split("__", 1)[0]


def set_value(lines, span, tokens):
    """The statement with its value at 1 milliohm, in place where it is one line."""
    if span[1] - span[0] > 1:
        return " ".join(tokens[:3] + [GROUNDED] + tokens[4:]) + "\n"
    line = lines[span[0]]
    fields = re.match(r"(\s*(?:\S+\s+){3})(\S+)", line)
    return fields[1] + GROUNDED + line[fields.end():]


def ground(text, path="netlist"):
    """The netlist with every vss-vss and mid-mid resistor of the core at 1 milliohm, and the counts."""
    lines = text.splitlines(keepends=True)
    counts = dict.fromkeys(NETS, 0)
    found = 0
    depth = 0
    replaced = {}
    for span in statements(lines):
        tokens = tokens_of(lines, span)
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if depth:
                depth += 1
            elif len(tokens) > 1 and tokens[1].lower() == CORE:
                found += 1
                depth = 1
            continue
        if keyword == ".ends" and depth:
            depth -= 1
            continue
        if depth != 1 or keyword[0] != "r":
            continue

        if len(tokens) < 4 or "=" in "".join(tokens[1:4]) or not NUMBER.fullmatch(tokens[3]):
            raise BenchError(f"{path}: line {span[0] + 1}: resistor {tokens[0]} does not read as "
                             f"name, two nodes and a value")
        first, second = net_of(tokens[1]), net_of(tokens[2])
        if first == second and first in NETS:
            counts[first] += 1
            replaced[span[0]] = (span[1], set_value(lines, span, tokens))

    if not found:
        raise BenchError(f"{path}: no .subckt {CORE}")
    if found > 1:
        raise BenchError(f"{path}: .subckt {CORE} is defined {found} times")
    if depth:
        raise BenchError(f"{path}: .subckt {CORE} has no .ends")
    # A net whose pieces were renamed would otherwise keep its resistance and pass unnoticed.
    for net, count in counts.items():
        if not count:
            raise BenchError(f"{path}: {CORE} has no resistor between two pieces of {net}, "
                             f"so its route resistance cannot be removed")

    written = []
    index = 0
    while index < len(lines):
        if index in replaced:
            index, line = replaced[index]
            written.append(line)
        else:
            written.append(lines[index])
            index += 1
    return "".join(written), counts


def subcircuits(text):
    names = set()
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt":
            names.add(tokens[1].lower())
    return names


# DECK

def build_deck(header, netlist, defined, template=DECK):
    """The S-parameter deck on the grounded netlist.

    Every include of the template whose subcircuits the netlist already holds is left out,
    as signoff does for a deck bench, and the others are kept with their paths made absolute.
    """
    lines = Path(template).read_text().splitlines()
    if not lines:
        raise BenchError(f"{template}: empty deck")
    deck = [TITLE, f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        tokens = line.split()
        if not tokens or tokens[0].lower() != ".include":
            deck.append(line)
            continue
        if len(tokens) != 2:
            raise BenchError(f"{template}: cannot read {line.strip()!r}")
        target = ROOT / tokens[1].strip("\"'")
        if not target.is_file():
            raise BenchError(f"{template}: included file {target} not found")
        holds = subcircuits(target.read_text())
        if holds and holds <= defined:
            deck.append(f"* left out, the netlist holds {', '.join(sorted(holds))}: {line.strip()}")
        elif holds & defined:
            raise BenchError(f"{target} defines {', '.join(sorted(holds & defined))} as the netlist does, "
                             f"and also {', '.join(sorted(holds - defined))}")
        else:
            deck.append(f".include {target}")
    return "\n".join(deck) + "\n"


# FIGURES

def measure(folder):
    figures = {}
    worst = None
    for stem, state in STATES.items():
        _, network = sparam.load(Path(folder), stem)
        k, frequency, delta = sparam.stability(network)
        figures[f"k_min_grounded_{state}"] = k
        figures[f"delta_max_grounded_{state}"] = delta
        if worst is None or k < worst[0]:
            worst = (k, frequency, network)

    k, frequency, network = worst
    if not np.isfinite(k):
        raise wrdata.InputError("Rollett K is not finite at the least point (S12*S21 = 0)")
    s22 = network.s[int(np.argmin(np.abs(network.f - frequency))), 1, 1]
    return {
        "k_min_grounded": k,
        "delta_max_grounded": max(figures[f"delta_max_grounded_{state}"] for state in STATES.values()),
        "k_min_grounded_ghz": frequency / 1e9,
        "s22_at_k_min_grounded_db": float(sparam.db(s22)),
        **figures,
    }


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    header = environment("SIGNOFF_HEADER")
    environment("SPICE_USERINIT_DIR")
    if not netlist.is_file():
        raise BenchError(f"{netlist}: netlist not found")

    text = netlist.read_text()
    grounded, counts = ground(text, netlist)
    copy = folder / "grounded.spice"
    copy.write_text(grounded)

    outputs = [f"{stem}.txt" for stem in STATES]
    ngspice(folder, "grounded", build_deck(header, copy, subcircuits(grounded)), outputs)
    figures = {f"grounded_{net}_resistors": count for net, count in counts.items()}
    figures.update(measure(folder))

    for name, value in figures.items():
        if not np.isfinite(value):
            raise wrdata.InputError(f"figure {name} is not finite ({value})")
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wrdata.InputError, OSError) as error:
        print(f"grounded_k: {error}", file=sys.stderr)
        sys.exit(1)
