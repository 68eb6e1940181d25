import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

# a line 'name = value' of a deck (meas, print) or of its post script, as signoff reads it
FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
LOGS = ("run.log", "command.log", "post.log")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SHOWN = {
    "whole": ["gain_3432_db", "gain_3960_db", "gain_4488_db", "gain_min_db"],
    "sparam": ["s21_3432_db", "s21_3960_db", "s21_4488_db", "s11_band0_db", "s11_band1_db",
               "s11_band2_db", "s22_3432_db", "s22_3960_db", "s22_4488_db", "k_min", "delta_max"],
    "noise": ["nf_3432_db", "nf_3960_db", "nf_4488_db"],
}


def number(text, place):
    if not NUMBER.fullmatch(text) or not math.isfinite(value := float(text)):
        raise ValueError(f"{place}: garbled value {text!r}")
    return value


def folder_name(where):
    """The folder that signoff gives a run point, such as 'tt vdd=1.62'."""
    return re.sub(r"[^\w.+-]", "_", where)


def read_figures(folder):
    """Every figure that one run of a bench printed, from its ngspice log or command log and its post script's log."""
    if not (folder / "run.log").is_file() and not (folder / "command.log").is_file():
        raise ValueError(f"{folder}: missing run.log")
    # signoff writes post.log.cmd before it starts the post script
    if (folder / "post.log.cmd").is_file() and not (folder / "post.log").is_file():
        raise ValueError(f"{folder}: missing post.log")

    figures = {}
    for log in LOGS:
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and match[3].strip() != "bytes.":
                figures.setdefault(match[1].lower(), []).append(match[2])
    return figures


def figure(run, runs, bench, corner, name):
    """One figure of one run, which must be printed exactly once and as a number."""
    place = run / "spec" / bench / corner
    if corner not in runs[bench]:
        raise ValueError(f"{place}: missing")
    printed = runs[bench][corner].get(name, [])
    if not printed:
        raise ValueError(f"{place}: printed no {name}")
    if len(printed) > 1:
        raise ValueError(f"{place}: printed {name} {len(printed)} times")
    return number(printed[0], f"{place}: {name}")


def bench_runs(run, bench):
    """Figures of each corner folder of one bench, in corner order."""
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise ValueError(f"{folder}: missing, so bench {bench} did not run")
    corners = sorted(path for path in folder.iterdir() if path.is_dir())
    if not corners:
        raise ValueError(f"{folder}: no run folder")
    return {corner.name: read_figures(corner) for corner in corners}


def spec_rows(config):
    """{row: (bench, figure)} of the configuration and the files that it includes."""
    rows, todo, seen = {}, [Path(config)], set()
    while todo:
        path = todo.pop(0)
        if path in seen:
            continue
        seen.add(path)
        with open(path, "rb") as stream:
            entries = tomllib.load(stream)
        included = entries.get("include", [])
        todo += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        for row in entries.get("spec", []):
            bench, _, figure = str(row.get("figure", "")).partition(".")
            if not bench or not figure:
                raise ValueError(f"{path}: row {row.get('name')} has no figure BENCH.NAME")
            rows[row.get("name")] = (bench, figure.lower())
    return rows


def check_values(run, config, runs):
    """Every row in spec/values.csv must equal its figure as read here, so that signoff and this table agree.

    Returns {(bench, folder name): point} for every run folder that holds a value of some row.
    """
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    rows = spec_rows(config)
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    if len(lines) == 1:
        raise ValueError(f"{path}: no row")

    valued = {}
    for index, line in enumerate(lines[1:], 2):
        place = f"{path}, line {index}"
        if len(line) != len(VALUES_HEADER):
            raise ValueError(f"{place}: {len(line)} fields, not {len(VALUES_HEADER)}")
        name, where, text = line[:3]
        value = number(text, place)
        if name not in rows:
            raise ValueError(f"{place}: {config} has no row {name}")
        bench, name = rows[name]
        corner = folder_name(where)
        if bench not in runs:
            runs[bench] = bench_runs(run, bench)
        printed = figure(run, runs, bench, corner, name)
        if not math.isclose(printed, value, rel_tol=1e-9, abs_tol=1e-12):
            raise ValueError(f"{place}: {value:.8g}, but {run / 'spec' / bench / corner} printed {name} = {printed:.8g}")
        valued[bench, corner] = where
    return valued


def table(config, run, benches):
    run = Path(run)
    if not (run / "spec").is_dir():
        raise ValueError(f"{run}: not the folder of a signoff sim run (no spec/)")
    runs = {bench: bench_runs(run, bench) for bench in benches}
    valued = check_values(run, config, dict(runs))

    # signoff sim also exits 1 when a row only misses, so a run that it voided is caught here:
    # such a run leaves no value of any row in spec/values.csv.
    judged = {bench for bench, _ in spec_rows(config).values()}
    for bench in benches:
        for corner in runs[bench]:
            if bench in judged and (bench, corner) not in valued:
                raise ValueError(f"{run / 'spec' / bench / corner}: no row has a value from this run in spec/values.csv")

    lines = ["| Bench | Corner | Figure | Value |", "|---|---|---|---|"]
    for bench, corners in runs.items():
        for corner, figures in corners.items():
            point = valued.get((bench, corner), corner)
            for name in SHOWN.get(bench, list(figures)):
                lines.append(f"| {bench} | {point} | {name} | {figure(run, runs, bench, corner, name):.5g} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the figures of a 'signoff sim' run, read from its folder.")
    parser.add_argument("config", help="the configuration that the run used")
    parser.add_argument("run", help="the run's --out folder")
    parser.add_argument("benches", nargs="+", metavar="BENCH")
    args = parser.parse_args(argv)
    try:
        print(table(args.config, args.run, args.benches))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"summary.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
