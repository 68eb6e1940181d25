import argparse
import csv
import io
import json
import math
import re
import shlex
import struct
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise  # noqa: E402
import sparam  # noqa: E402
import wrdata  # noqa: E402
from wrdata import InputError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "python/datasheet.py"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "layout", "configured"}
TYPICAL = "tt"
SAVED_VALUES = "datasheet_values.csv"
SAVED_FIGURES = "datasheet_figures.csv"
PLOTS = {
    "sparam": "datasheet_sparam.png",
    "noise": "datasheet_nf.png",
    "wake": "datasheet_wake.png",
    "testmode": "datasheet_testmode.png",
}
SIZE = (8, 5)  # inches at 100 dpi
UNITS = {"db": "dB", "mv": "mV", "ns": "ns", "ghz": "GHz", "mw": "mW", "ua": "uA", "um2": "um2", "um": "um", "pct": "%"}
PLACEHOLDER = re.compile(r"\{\{([^{}]*)\}\}")


def show(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def number(value):
    """Four significant digits, never in exponent form."""
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


# LIMITS

class Row:
    def __init__(self, entry, index):
        self.name = entry.get("name")
        self.figure = entry.get("figure")
        if not isinstance(self.name, str) or not self.name or not isinstance(self.figure, str):
            raise InputError(f"[[spec]] entry {index + 1} lacks a name or a figure")
        self.low = entry.get("min")
        self.high = entry.get("max")
        for bound in (self.low, self.high):
            if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
                raise InputError(f"row {self.name}: min and max must be numbers")
        if self.low is None and self.high is None:
            raise InputError(f"row {self.name} has neither min nor max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", self.name)
        self.stretch = bool(entry.get("stretch", False))
        self.samples = int(entry.get("samples", 0))
        self.at = entry.get("at", {})
        self.corners = entry.get("corners")
        self.cell = entry.get("cell")

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"min {self.low:g}{unit}"
        return f"max {self.high:g}{unit}"

    def margin(self, value):
        """Distance inside the limit, negative outside, so the worst value has the least."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)


def read_toml(path):
    if not path.is_file():
        raise InputError(f"{path}: limits file not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not a readable TOML file ({error})")


class Limits:
    """The [[spec]] rows and corners of a limits file, or of a configuration and the files it includes."""

    def __init__(self, path):
        self.path = Path(path)
        entries, corners = [], []

        # Included files come first, so the locked rows stand ahead of the project's own.
        # Their paths are relative to the project's root, as signoff reads them.
        def gather(path, seen):
            if path.resolve() in seen:
                raise InputError(f"{path}: included twice")
            seen.add(path.resolve())
            data = read_toml(path)
            included = data.get("include", [])
            for name in [included] if isinstance(included, str) else included:
                gather(ROOT / name, seen)
            entries.extend(data.get("spec", []))
            corners.extend(data.get("corner", []))

        gather(self.path, set())
        if not entries:
            raise InputError(f"{self.path}: no [[spec]] rows")
        try:
            self.rows = [Row(entry, index) for index, entry in enumerate(entries)]
        except InputError as error:
            raise InputError(f"{self.path}: {error}")
        names = [row.name for row in self.rows]
        if len(set(names)) != len(names):
            raise InputError(f"{self.path}: a [[spec]] name appears twice")
        self.corners = {corner.get("name"): corner for corner in corners}

    @property
    def names(self):
        return [row.name for row in self.rows]

    def __getitem__(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise InputError(f"{self.path}: no row named {name}")


# VALUES

class Point:
    """One line of values.csv: the corner, the conditions of an 'at' sweep, and the sample."""

    def __init__(self, where, value, netlist):
        self.where = where
        self.value = value
        self.netlist = netlist
        tokens = where.split()
        self.corner = tokens[0]
        self.conditions = {}
        self.sample = None
        rest = iter(tokens[1:])
        for token in rest:
            if token == "sample":
                self.sample = int(next(rest, "none"))
            elif "=" in token:
                key, text = token.split("=", 1)
                try:
                    self.conditions[key] = float(text)
                except ValueError:
                    self.conditions[key] = text
            else:
                raise ValueError(token)

    @property
    def label(self):
        words = [self.corner]
        for key, value in self.conditions.items():
            text = f"{value:g}" if isinstance(value, float) else value
            words.append({"vdd": f"{text} V", "temp": f"{text} C"}.get(key, f"{key} {text}"))
        if self.sample is not None:
            words.append(f"sample {self.sample}")
        return ", ".join(words)


def read_values(path, limits):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: values file not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file")
    meta = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("#"):
            key, _, value = line[1:].partition(":")
            if value:
                meta[key.strip()] = value.strip()
        else:
            lines.append(line)
    table = list(csv.reader(lines))
    if not table or table[0] != HEADER:
        raise InputError(f"{path}: first line is not the header {','.join(HEADER)}")
    if len(table) < 2:
        raise InputError(f"{path}: holds no values")

    points = {}
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(HEADER):
            raise InputError(f"{path}: line {number} has {len(fields)} fields, the header has {len(HEADER)}")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path}: line {number} holds {text!r}, which is not a number")
        if not math.isfinite(value):
            raise InputError(f"{path}: line {number} holds a value that is not finite")
        if netlist not in NETLISTS:
            raise InputError(f"{path}: line {number} names the netlist {netlist!r}")
        if not where.strip():
            raise InputError(f"{path}: line {number} names no corner")
        try:
            point = Point(where, value, netlist)
        except ValueError:
            raise InputError(f"{path}: line {number}: cannot read the conditions {where!r}")
        if name not in limits.names:
            raise InputError(f"{path}: line {number}: row {name} is not in {limits.path}")
        row = limits[name]
        if unit != row.unit:
            raise InputError(f"{path}: line {number}: unit {unit!r}, the limits give {row.unit!r}")
        # A row stated at fewer corners is quoted only there, though signoff sim --corner runs it at others.
        if row.corners and point.corner not in row.corners:
            continue
        points.setdefault(name, []).append(point)
    return points, meta


# TABLE

def same(value, nominal):
    if isinstance(value, float) and isinstance(nominal, (int, float)):
        return math.isclose(value, nominal)
    return value == nominal


class Summary:
    """The typical and worst figures of one row, and where they come from."""

    def __init__(self, row, points, limits):
        self.row = row
        self.points = points or []
        self.typical = None
        self.typical_note = ""
        self.worst = None
        if not self.points:
            return
        margins = [row.margin(point.value) for point in self.points]
        self.worst = self.points[int(np.argmin(margins))]

        typical = [point for point in self.points if point.corner == TYPICAL]
        if row.samples and typical:
            values = [point.value for point in typical]
            self.typical = float(np.mean(values))
            self.typical_note = f"mean of {len(values)} samples"
            return
        nominal = limits.corners.get(TYPICAL, {})
        exact = [point for point in typical
                 if all(same(value, nominal.get(key)) for key, value in point.conditions.items())]
        if exact:
            self.typical = exact[0].value
        elif typical:
            # No run at the corner's own conditions, so the worst of its sweep stands in.
            chosen = min(typical, key=lambda point: row.margin(point.value))
            self.typical = chosen.value
            self.typical_note = chosen.label

    @property
    def measured(self):
        return bool(self.points)

    @property
    def met(self):
        return self.row.margin(self.worst.value) >= 0


def source(row, points, extracted):
    if row.figure.startswith("model."):
        return "model"
    if row.figure.startswith("logic."):
        return "RTL in Icarus"
    if row.figure.startswith("flow."):
        return "routed netlist from the OpenROAD flow"
    kinds = sorted({point.netlist for point in points})
    words = []
    for kind in kinds:
        if kind == "layout":
            words.append("extracted layout")
        elif kind == "configured":
            words.append("configured netlist")
        elif extracted.get(row.bench):
            # signoff writes schematic when any block of the bench lacks a layout, even with the core extracted.
            words.append("extracted " + ", ".join(extracted[row.bench]))
        else:
            words.append("schematic")
    return " and ".join(words)


def table(limits, points, extracted, run):
    lines = [
        "| Row | Parameter | Typical (tt) | Worst | Limit | Source | Run | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in limits.rows:
        summary = Summary(row, points.get(row.name), limits)
        about = row.about[:1].upper() + row.about[1:]
        unit = f" {row.unit}" if row.unit else ""
        stretch = " (stretch)" if row.stretch else ""
        if not summary.measured:
            cells = [f"`{row.name}`", about, "not measured", "not measured", row.limit, "", run,
                     f"not measured in this run{stretch}"]
        else:
            if summary.typical is None:
                typical = "not run at tt"
            else:
                typical = number(summary.typical) + unit
                if summary.typical_note:
                    typical += f" ({summary.typical_note})"
            worst = f"{number(summary.worst.value)}{unit} ({summary.worst.label})"
            status = ("met" if summary.met else "missed") + stretch
            cells = [f"`{row.name}`", about, typical, worst, row.limit, source(row, summary.points, extracted), run, status]
        lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")
    return "\n".join(lines)


def corner_table(limits):
    lines = ["| Corner | Process | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for name, corner in limits.corners.items():
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"{passives} resistance, {corner['cap']} capacitance"
        lines.append(f"| {name} | {corner.get('process', '')} | {corner.get('vdd', ''):g} V | {corner.get('temp', ''):g} C | {passives} |")
    return "\n".join(lines)


# RUN FOLDERS

def extracted_cells(spec):
    """Cells that each bench simulated from an extraction, read from the netlist that signoff wrote."""
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        netlists = sorted(bench.glob("*/cells.spice"))
        if netlists:
            text = netlists[0].read_text(errors="replace")
            found[bench.name] = re.findall(r"^\* (\S+), extracted by ", text, re.M)
    return found


def bench_folder(spec, bench, limits):
    """The bench's run folder at tt, at the corner's own supply where the bench sweeps it."""
    nominal = limits.corners.get(TYPICAL, {})
    folder = spec / bench / TYPICAL
    if folder.is_dir():
        return folder
    if "vdd" in nominal:
        folder = spec / bench / f"{TYPICAL}_vdd_{nominal['vdd']:g}"
        if folder.is_dir():
            return folder
    raise InputError(f"{spec / bench}: no run folder at {TYPICAL}")


def printed(folder):
    """Figures that the bench's post script, or its command, printed as name = number."""
    path = folder / "post.log"
    if not path.is_file() and (folder / "command.log").is_file():
        path = folder / "command.log"
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise InputError(f"{path}: {line.strip()!r} is not a number")
    return figures


def post_options(folder):
    """Options of the post script, from the command line that signoff kept."""
    path = folder / "post.log.cmd"
    if not path.is_file():
        return {}
    words = shlex.split(path.read_text())
    command = shlex.split(words[-1]) if words else []
    options = {}
    key = None
    for word in command:
        if word.startswith("--"):
            key = word[2:]
            options.setdefault(key, []).append([])
        elif key:
            try:
                options[key][-1].append(float(word))
            except ValueError:
                key = None
    return options


def gds_outline(path):
    """Width and height of a flat GDS in um, from the extent of its shapes."""
    data = Path(path).read_bytes()
    position = 0
    scale = None
    low = np.array([np.inf, np.inf])
    high = -low
    element = None
    while position + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[position:position + 3])
        if length < 4:
            break
        body = data[position + 4:position + length]
        if kind == 0x03:
            scale = gds_real(body[8:16]) * 1e6
        elif kind in (0x08, 0x09, 0x2D, 0x0C, 0x0A, 0x0B):
            element = kind
        elif kind == 0x10 and element in (0x08, 0x09, 0x2D):
            points = np.frombuffer(body, dtype=">i4").reshape(-1, 2)
            low = np.minimum(low, points.min(axis=0))
            high = np.maximum(high, points.max(axis=0))
        elif kind == 0x11:
            element = None
        if element in (0x0A, 0x0B):
            raise InputError(f"{path}: holds cell references, so it is not flat")
        position += length
    if scale is None or not np.isfinite(low).all():
        raise InputError(f"{path}: no units or no shapes")
    width, height = (high - low) * scale
    return float(width), float(height)


def gds_real(raw):
    sign = -1 if raw[0] & 0x80 else 1
    exponent = (raw[0] & 0x7F) - 64
    mantissa = int.from_bytes(raw[1:], "big") / 2 ** 56
    return sign * mantissa * 16.0 ** exponent


# PLOTS

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path, title):
    figure.suptitle(title, fontsize="medium")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot().close(figure)


def plot_sparam(folder, path, limits, run):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for index, (stem, centre, low, high) in enumerate(sparam.BANDS):
        network = sparam.load(folder, stem)[1]
        label = f"band code {index} ({centre / 1e9:.3f} GHz)"
        line, = top.plot(network.f / 1e9, sparam.db(network.s[:, 1, 0]), label=label)
        bottom.plot(network.f / 1e9, sparam.db(network.s[:, 0, 0]), color=line.get_color())
        bottom.axvspan(low / 1e9, high / 1e9, alpha=0.12, color=line.get_color())
    for axes, name in ((top, "s21_3432"), (bottom, "s11_band0")):
        row = limits[name]
        axes.axhline(row.low if row.low is not None else row.high, color="black", linestyle=":", linewidth=1)
        axes.grid(True, alpha=0.3)
    top.set_ylabel("|S21| (dB)")
    bottom.set_ylabel("|S11| (dB)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xlim(1, 7)
    top.legend(fontsize="small")
    save(figure, path, f"S21 and S11 per band code at tt, {run}")


def plot_noise(spec, path, limits, run):
    folders = sorted(spec.glob(f"noise/{TYPICAL}_vdd_*")) or [spec / "noise" / TYPICAL]
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    centres = [centre / 1e9 for _, centre in noise.BANDS]
    for folder in folders:
        figures = noise.measure([str(folder)])
        values = [figures[f"nf_{round(centre * 1e3)}_db"] for centre in centres]
        supply = folder.name.split("_vdd_")[-1] + " V" if "_vdd_" in folder.name else "nominal supply"
        axes.plot(centres, values, marker="o", label=supply)
    axes.axhline(limits["nf_3432"].high, color="black", linestyle=":", linewidth=1, label="limit")
    axes.set_xticks(centres)
    axes.set_xlabel("band centre (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    save(figure, path, f"Noise figure at each band centre at tt, {run}")


def plot_wake(folder, path, run):
    record = wrdata.read(folder / "wake.txt", "time", increasing=False)
    options = post_options(folder)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for name in record.names:
        axes.plot(record.scale * 1e9, record[name] * 1e3, label=name.removeprefix("i_").upper())
    releases = sorted(value for group in options.get("release", []) for value in group)
    downs = sorted(value for group in options.get("power-down", []) for value in group)
    starts = [record.scale[0]] + downs
    for start, stop in zip(starts, releases):
        axes.axvspan(start * 1e9, stop * 1e9, color="grey", alpha=0.15)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("stage current (mA)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    save(figure, path, f"Stage currents through two wake-ups at tt (power-down shaded), {run}")


def plot_testmode(folder, path, run):
    import testmode
    options = post_options(folder)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for index, (stem, tone) in enumerate(testmode.BANDS):
        record = wrdata.read(folder / f"{stem}.txt", "time", testmode.COLUMNS, increasing=False)
        axes.plot(record.scale * 1e9, record["v(atest)"] * 1e3, label=f"band code {index}, tone at {tone / 1e9:.3f} GHz")
    for name, color in (("quiet", "grey"), ("tone", "tab:green")):
        for window in options.get(name, []):
            if len(window) == 2:
                axes.axvspan(window[0] * 1e9, window[1] * 1e9, color=color, alpha=0.2)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("v(atest) (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    save(figure, path, f"Test output without and with a -30 dBm tone at tt (read windows shaded), {run}")


def draw_plots(run_dir, doc, limits, run):
    spec = run_dir / "spec"
    drawn = []
    jobs = {
        "sparam": lambda path: plot_sparam(bench_folder(spec, "sparam", limits), path, limits, run),
        "noise": lambda path: plot_noise(spec, path, limits, run),
        "wake": lambda path: plot_wake(bench_folder(spec, "wake", limits), path, run),
        "testmode": lambda path: plot_testmode(bench_folder(spec, "testmode", limits), path, run),
    }
    for bench, job in jobs.items():
        if not (spec / bench).is_dir():
            print(f"datasheet: {bench} was not run in {show(run_dir)}, so {PLOTS[bench]} is left as it was", file=sys.stderr)
            continue
        job(doc / PLOTS[bench])
        drawn.append(PLOTS[bench])
    return drawn


# RENDERING

class Sheet:
    def __init__(self, limits, points, meta, figures):
        self.limits = limits
        self.points = points
        self.meta = meta
        self.figures = figures  # name -> (value, unit)
        self.extracted = {key.split(" ", 1)[1]: [cell for cell in value.split(",") if cell]
                          for key, value in meta.items() if key.startswith("extracted ")}
        self.used = {}

    @property
    def run(self):
        return self.meta["run"]

    def corners(self):
        found = dict.fromkeys(point.corner for points in self.points.values() for point in points)
        return ", ".join(found)

    def netlists(self):
        cells = sorted({cell for group in self.extracted.values() for cell in group})
        if not cells:
            return "every block was simulated from its schematic"
        return f"the extracted layout of {', '.join(cells)} was simulated, and every block without a layout from its schematic"

    def value(self, name, where):
        row = self.limits[name]
        for point in self.points.get(name, []):
            if point.where == where:
                return f"{number(point.value)} {row.unit}".rstrip()
        return "not measured"

    def worst(self, name, quoted=False):
        row = self.limits[name]
        summary = Summary(row, self.points.get(name), self.limits)
        if not summary.measured:
            return f"not measured in run {self.run}" if quoted else "not measured"
        text = f"{number(summary.worst.value)} {row.unit}".rstrip()
        if not quoted:
            return f"{text} ({summary.worst.label})"
        return f"{text} at {summary.worst.label} ({source(row, summary.points, self.extracted)}, run {self.run})"

    def figure(self, name):
        if name not in self.figures:
            return "not measured"
        value, unit = self.figures[name]
        self.used[name] = (value, unit)
        return f"{number(value)} {unit}".rstrip()

    def outline(self):
        cells = sorted({name.split(".")[0] for name in self.figures if name.endswith(".area_um2")})
        if not cells:
            return "The area of the drawn core is not given here, because no layout run was named."
        cell = cells[0]
        area = self.figures[f"{cell}.area_um2"][0]
        self.figure(f"{cell}.area_um2")
        text = f"The drawn core ({cell}) covers {area:,.0f} um2"
        if f"{cell}.width_um" in self.figures:
            text += f" and measures {self.figure(f'{cell}.width_um')} by {self.figure(f'{cell}.height_um')}"
        return text + f" ({cell}.area_um2 and the extent of its flat layout, from the layout run {self.meta['core run']})."

    def fill(self, field):
        words = field.strip().split(":")
        kind = words[0]
        if kind == "run" and len(words) == 1:
            return self.run
        if kind == "run.kind" and len(words) == 1:
            return self.meta.get("kind", "signoff")
        if kind == "corners" and len(words) == 1:
            return self.corners()
        if kind == "netlists" and len(words) == 1:
            return self.netlists()
        if kind == "corner_table" and len(words) == 1:
            return corner_table(self.limits)
        if kind == "table" and len(words) == 1:
            return table(self.limits, self.points, self.extracted, self.run)
        if kind == "value" and len(words) == 3:
            return self.value(words[1], words[2])
        if kind == "worst" and len(words) == 2:
            return self.worst(words[1])
        if kind == "quote" and len(words) == 2:
            return self.worst(words[1], quoted=True)
        if kind == "outline" and len(words) == 1:
            return self.outline()
        if kind == "limit" and len(words) == 2:
            return self.limits[words[1]].limit
        if kind == "source" and len(words) == 2:
            row = self.limits[words[1]]
            return source(row, self.points.get(row.name, []), self.extracted) or "no netlist, as the row was not measured"
        if kind == "bench" and len(words) == 2:
            return self.figure(words[1])
        raise InputError(f"unknown placeholder {{{{{field}}}}}")

    def render(self, template):
        text = PLACEHOLDER.sub(lambda match: self.fill(match[1]), template)
        if "{{" in text or "}}" in text:
            raise InputError("the template holds an unclosed placeholder")
        return text


def bench_figures(run_dir, core_dir, limits, template):
    """Every bench and core figure that the template names, from the run folders."""
    figures = {}
    spec = run_dir / "spec"
    wanted = re.findall(r"\{\{\s*(bench|outline)(?::([^{}:]+))?\}\}", template)
    for kind, name in wanted:
        if kind != "bench":
            continue
        bench, figure = name.split(".", 1)
        if not (spec / bench).is_dir():
            continue
        found = printed(bench_folder(spec, bench, limits))
        if figure in found:
            figures[name] = (found[figure], UNITS.get(figure.rsplit("_", 1)[-1], ""))
    if core_dir is not None and any(kind == "outline" for kind, _ in wanted):
        figures.update(core_figures(core_dir))
    return figures


def core_figures(core_dir):
    report = core_dir / "report.json"
    if not report.is_file():
        raise InputError(f"{report}: file not found")
    try:
        data = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{report}: not readable JSON ({error})")
    figures = {}
    for name, value in data.get("figures", {}).items():
        if name.endswith(".area_um2"):
            figures[name] = (float(value), "um2")
            cell = name.split(".")[0]
            layout = core_dir / "cells" / cell / "flat.gds"
            if layout.is_file():
                width, height = gds_outline(layout)
                figures[f"{cell}.width_um"] = (width, "um")
                figures[f"{cell}.height_um"] = (height, "um")
    return figures


def describe(run_dir):
    report = run_dir / "report.json"
    if report.is_file():
        try:
            data = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise InputError(f"{report}: not readable JSON ({error})")
        return f"signoff run of {data.get('name', run_dir.name)}, verdict {data.get('verdict', 'none')}"
    return "signoff sim"


def saved_header(meta):
    lines = [f"# Generated by {GENERATOR}, copied from the run named below. Do not edit."]
    lines += [f"# {key}: {value}" for key, value in meta.items()]
    return "\n".join(lines) + "\n"


def write_saved(doc, values_path, meta, figures):
    (doc / SAVED_VALUES).write_text(saved_header(meta) + values_path.read_text())
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["figure", "value", "unit"])
    writer.writerows([name, repr(value), unit] for name, (value, unit) in sorted(figures.items()))
    (doc / SAVED_FIGURES).write_text(saved_header(meta) + stream.getvalue())


def read_saved_figures(path):
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    table = list(csv.reader(lines))
    if not table or table[0] != ["figure", "value", "unit"]:
        raise InputError(f"{path}: first line is not the header figure,value,unit")
    figures = {}
    for number, fields in enumerate(table[1:], start=2):
        try:
            name, value, unit = fields
            figures[name] = (float(value), unit)
        except ValueError:
            raise InputError(f"{path}: line {number} is not a figure, a number and a unit")
    return figures


def generate(run, core, limits_path, template_path, out, doc, plots=True, name=None):
    limits = Limits(limits_path)
    if not template_path.is_file():
        raise InputError(f"{template_path}: template not found")
    template = template_path.read_text()
    run = Path(run)

    # SAVED COPY OR RUN FOLDER
    if run.is_file():
        points, meta = read_values(run, limits)
        if "run" not in meta:
            raise InputError(f"{run}: names no run, so it is not a copy written by {GENERATOR}")
        figures = read_saved_figures(run.parent / SAVED_FIGURES)
        plots = False
    else:
        if not run.is_dir():
            raise InputError(f"{run}: run folder not found")
        values_path = run / "spec" / "values.csv"
        points, _ = read_values(values_path, limits)
        meta = {"run": name or show(run), "kind": describe(run)}
        if core is not None:
            core = Path(core)
            if not core.is_dir():
                raise InputError(f"{core}: layout run folder not found")
            meta["core run"] = f"{show(core)}, {describe(core)}"
        meta.update({f"extracted {bench}": ",".join(cells) for bench, cells in extracted_cells(run / "spec").items()})
        figures = bench_figures(run, core, limits, template)

    sheet = Sheet(limits, points, meta, figures)
    body = sheet.render(template)
    note = f"<!-- Generated by {GENERATOR} from {show(template_path)} and the run {sheet.run}. Do not edit. -->\n"
    out.write_text(note + body)

    if not run.is_file():
        write_saved(doc, values_path, meta, sheet.used)
    drawn = draw_plots(run, doc, limits, sheet.run) if plots else []
    return out, drawn


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fill the datasheet from a signoff run and draw its plots.")
    parser.add_argument("run", help=f"out folder of a signoff run, or a saved doc/{SAVED_VALUES}")
    parser.add_argument("core", nargs="?", help="out folder of the layout run of the core (area and outline)")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "reuband.toml"),
                        help="the configuration or limits file whose [[spec]] rows the run judged")
    parser.add_argument("--template", default=str(ROOT / "doc" / "datasheet.template.md"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for the plots and the saved values")
    parser.add_argument("--no-plots", action="store_true")
    parser.add_argument("--name", help="name of the run in the text, in place of its folder")
    args = parser.parse_args(argv)
    try:
        out, drawn = generate(args.run, args.core, Path(args.limits), Path(args.template), Path(args.out),
                              Path(args.doc), not args.no_plots, args.name)
    except InputError as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {show(out)}" + "".join(f", {name}" for name in drawn))
    return 0


if __name__ == "__main__":
    sys.exit(main())
