import re
import sys
from pathlib import Path

# the line 'signoff sim' prints first: "BENCH CORNER: name=value, name=value"
RESULT = re.compile(r"^(\w+) (\w+): (.+)$")
FIGURE = re.compile(r"^(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
SHOWN = {
    "whole": ["gain_3432_db", "gain_3960_db", "gain_4488_db", "gain_min_db"],
    "sparam": ["s21_3432_db", "s21_3960_db", "s21_4488_db", "s11_band0_db", "s11_band1_db",
               "s11_band2_db", "s22_3432_db", "s22_3960_db", "s22_4488_db", "k_min", "delta_max"],
}


def parse(path):
    """Bench, corner and figures from one saved 'signoff sim' output."""
    for line in Path(path).read_text().splitlines():
        match = RESULT.match(line)
        if not match:
            continue
        bench, corner, body = match.groups()
        figures = {}
        for item in body.split(", "):
            pair = FIGURE.match(item.strip())
            if not pair:
                raise ValueError(f"{path}: unreadable figure {item!r}")
            figures[pair[1]] = float(pair[2])
        return bench, corner, figures
    raise ValueError(f"{path}: no result line")


def table(paths):
    rows = ["| Bench | Corner | Figure | Value |", "|---|---|---|---|"]
    for path in paths:
        bench, corner, figures = parse(path)
        for name in SHOWN.get(bench, list(figures)):
            if name not in figures:
                raise ValueError(f"{path}: {bench} printed no {name}")
            rows.append(f"| {bench} | {corner} | {name} | {figures[name]:.4g} |")
    return "\n".join(rows)


def main(argv):
    try:
        print(table(argv[1:]))
    except (OSError, ValueError) as error:
        print(f"summary.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
