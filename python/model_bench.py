import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
import model_measure  # noqa: E402
import wrdata  # noqa: E402

W0 = 2 * np.pi * 4e9
CENTRES = [3.432e9, 3.960e9, 4.488e9]
FIT_SPAN = (1.5e9, 8e9)
POLE_PAIRS = 4
SECTIONS = 4
FUNCTIONS = {"y11": (0, 0), "y21": (1, 0), "y22": (1, 1)}
S_COLUMNS = {name: wrdata.COMPLEX for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")}
NODES = ["v(p1)", "v(rfin)", "v(xdut.xcore.g1)", "v(xdut.tank)", "v(xdut.xcore.g2)",
         "v(xdut.mid)", "v(xdut.l2)", "v(xdut.xcore.g5)", "v(xdut.l4)", "vss"]
BIAS = ["vss", "v(rfin)", "v(xdut.tank)", "v(xdut.mid)", "v(xdut.l2)",
        "v(xdut.l4)", "v(xdut.vb1)", "v(xdut.vb2)", "v(xdut.vb5)", "v(xdut.vb6)"]

# STAGES
# For each stage: its gate, drain and source nets in the AC run, and its gate and drain pins,
# their bias nets and its source net in the DC sweeps.
STAGES = {
    "m2": {"gate": "v(xdut.xcore.g2)", "drain": "v(xdut.l2)", "source": "v(xdut.mid)",
           "gate_pin": ("Vb2", "v(xdut.vb2)"), "drain_pin": ("Vl2", "v(xdut.l2)"),
           "source_bias": "v(xdut.mid)"},
    "m1": {"gate": "v(xdut.xcore.g1)", "drain": "v(xdut.tank)", "source": "v(rfin)",
           "gate_pin": ("Vb1", "v(xdut.vb1)"), "drain_pin": ("Vtank", "v(xdut.tank)"),
           "source_bias": "v(rfin)"},
    "m5": {"gate": "v(xdut.xcore.g5)", "drain": "v(xdut.l4)", "source": "vss",
           "gate_pin": ("Vb5", "v(xdut.vb5)"), "drain_pin": ("Vl4", "v(xdut.l4)"),
           "source_bias": "vss"},
}
GATE_SWEEP = (0.4, 0.01)    # half range and step, V
DRAIN_SWEEP = (0.5, 0.025)
WINDOW_MARGIN = 2.0         # the polynomial covers twice the swing of the large tone where it can
WINDOW_FLOOR = 1.25         # and never less than this
WINDOW_LEAST = 0.06         # V, half width

# TONES
LARGE_DBM = -25.0
SMALL_DBM = -55.0
TWO_TONE_DBM = -35.0
TONE = 3.960e9
SPACING = 10e6
TONE_BAND = 1
MODEL_STOP, MODEL_WINDOW = 20e-9, (10e-9, 20e-9)
TWO_TONE_STOP, TWO_TONE_WINDOW = 110e-9, (10e-9, 110e-9)
MACRO_STOP, MACRO_WINDOW = 14e-9, (8e-9, 14e-9)


class BenchError(Exception):
    pass


# RUNS

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def fill(template, values):
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"{template}: placeholder {left[0]} was left unfilled")
    return text


def ngspice(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    lines = (folder / f"{name}.log").read_text(errors="replace").splitlines()
    errors = [line for line in lines if line.lower().startswith("error")]
    missing = [output for output in outputs if not (folder / output).is_file()]
    if result.returncode or errors or missing:
        detail = errors[0] if errors else f"exit {result.returncode}, missing {', '.join(missing) or 'nothing'}"
        raise BenchError(f"ngspice {name}.sp failed: {detail} (see {folder / name}.log)")


def read_point(path, names):
    """One row of an operating point written by wrdata, whose first column is the plot's scale."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: file not found")
    first = path.read_text().split(maxsplit=1)
    if not first:
        raise BenchError(f"{path}: file is empty")
    columns = {name: wrdata.REAL for name in names if name != first[0]}
    table = wrdata.read(path, first[0], optional=columns, columns={}, min_rows=1)
    missing = [name for name in names if name not in table.columns and name != first[0]]
    if missing:
        raise BenchError(f"{path}: missing {', '.join(missing)}")
    return {name: float(table[name][0]) if name != first[0] else float(table.scale[0]) for name in names}


def read_sparameters(path):
    table = wrdata.read(path, "frequency", S_COLUMNS)
    s = np.empty((len(table.scale), 2, 2), dtype=complex)
    s[:, 0, 0] = table["s_1_1"]
    s[:, 1, 0] = table["s_2_1"]
    s[:, 0, 1] = table["s_1_2"]
    s[:, 1, 1] = table["s_2_2"]
    return table.scale, s


def centre_index(frequency, centre):
    index = int(np.argmin(np.abs(frequency - centre)))
    if abs(frequency[index] - centre) > 1e3:
        raise BenchError(f"the sweep has no point at {centre / 1e9:g} GHz")
    return index


# FIT

def fit_band(folder, band):
    frequency, s = read_sparameters(folder / f"sp_band{band}.txt")
    y = skrf.network.s2y(s, 50)
    inside = (frequency >= FIT_SPAN[0]) & (frequency <= FIT_SPAN[1])
    variable = 1j * 2 * np.pi * frequency / W0
    card = {}
    worst = 0.0
    for name, (row, column) in FUNCTIONS.items():
        response = y[:, row, column]
        poles, residues, direct = model_fit.vector_fit(variable[inside], response[inside], POLE_PAIRS,
                                                       weight=1 / np.abs(response[inside]))
        fitted = model_fit.evaluate(variable[inside], poles, residues, direct)
        worst = max(worst, float(np.max(np.abs(fitted - response[inside]) / np.abs(response[inside]))))
        card[f"{name}_d"] = direct
        for number, part in enumerate(model_fit.sections(poles, residues, SECTIONS), start=1):
            for key, value in part.items():
                card[f"{name}_{number}{key}"] = value

    nodes = wrdata.read(folder / f"nodes_band{band}.txt", "frequency", {name: wrdata.COMPLEX for name in NODES})
    index = centre_index(nodes.scale, CENTRES[band])
    port = nodes["v(p1)"][index]
    ratios = {}
    for stage, nets in STAGES.items():
        gate = nodes[nets["gate"]][index] - nodes[nets["source"]][index]
        drain = nodes[nets["drain"]][index] - nodes[nets["source"]][index]
        ratios[stage] = model_fit.stage_ratios(port, gate, drain)

    # The port voltage of the large tone follows from the match: V1 = (1 + S11) Vs / 2.
    index = centre_index(frequency, CENTRES[band])
    port_amplitude = abs(1 + s[index, 0, 0]) * model_measure.amplitude_of(LARGE_DBM) / 2
    return card, ratios, port_amplitude, worst, s[index, 1, 0]


def sweep_grid(centre, half, step):
    count = int(round(2 * half / step)) + 1
    return centre - half, centre + half, step, count


def stage_sweeps(bias):
    ground = bias["vss"]
    values = {}
    grids = {}
    for stage, nets in STAGES.items():
        gate_source, gate_net = nets["gate_pin"]
        drain_source, drain_net = nets["drain_pin"]
        gate = sweep_grid(bias[gate_net] - ground, *GATE_SWEEP)
        drain = sweep_grid(bias[drain_net] - ground, *DRAIN_SWEEP)
        grids[stage] = (gate, drain)
        values[f"{stage.upper()}_GATE"] = f"{gate[0]:.6f} {gate[1]:.6f} {gate[2]:g}"
        values[f"{stage.upper()}_DRAIN"] = f"{drain[0]:.6f} {drain[1]:.6f} {drain[2]:g}"
    for key, net in [("RFIN", "v(rfin)"), ("TANK", "v(xdut.tank)"), ("MID", "v(xdut.mid)"),
                     ("L2", "v(xdut.l2)"), ("L4", "v(xdut.l4)"), ("VB1", "v(xdut.vb1)"),
                     ("VB2", "v(xdut.vb2)"), ("VB5", "v(xdut.vb5)"), ("VB6", "v(xdut.vb6)")]:
        values[key] = f"{bias[net] - ground:.6f}"
    return values, grids


def read_stage(folder, stage, grid, bias):
    """A nested DC sweep: the gate runs fastest and starts again at each drain step."""
    gate, drain = grid
    source_name, _ = STAGES[stage]["drain_pin"]
    column = f"i({source_name.lower()})"
    path = folder / f"stage_{stage}.txt"
    if not path.is_file():
        raise BenchError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["v-sweep", column]:
        raise BenchError(f"{path}: header is not v-sweep and {column}")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise BenchError(f"{path}: a row is not two numbers") from None
    if table.shape != (gate[3] * drain[3], 2) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: expected {gate[3] * drain[3]} finite rows of two numbers")
    expected = np.tile(gate[0] + gate[2] * np.arange(gate[3]), drain[3])
    if np.max(np.abs(table[:, 0] - expected)) > 1e-6:
        raise BenchError(f"{path}: the gate sweep does not follow its grid")

    ground = bias["vss"]
    source = bias[STAGES[stage]["source_bias"]] - ground
    gate_bias = bias[STAGES[stage]["gate_pin"][1]] - ground
    drain_bias = bias[STAGES[stage]["drain_pin"][1]] - ground
    x = table[:, 0] - gate_bias
    y = np.repeat(drain[0] + drain[2] * np.arange(drain[3]), gate[3]) - drain_bias
    return x, y, -table[:, 1], (gate_bias - source, drain_bias - source)


def stage_card(stage, sweep, ratio, port_amplitude):
    x, y, current, _ = sweep
    alpha, beta = ratio
    gate_swing = abs(alpha) * port_amplitude
    drain_swing = abs(beta) * port_amplitude
    if WINDOW_FLOOR * gate_swing > GATE_SWEEP[0] or WINDOW_FLOOR * drain_swing > DRAIN_SWEEP[0]:
        raise BenchError(f"{stage}: the large tone swings {gate_swing:.3f} V on the gate and "
                         f"{drain_swing:.3f} V on the drain, past the DC sweep")
    half_gate = min(max(WINDOW_MARGIN * gate_swing, WINDOW_LEAST), GATE_SWEEP[0])
    half_drain = min(max(WINDOW_MARGIN * drain_swing, WINDOW_LEAST), DRAIN_SWEEP[0])
    inside = (np.abs(x) <= half_gate + 1e-9) & (np.abs(y) <= half_drain + 1e-9)
    coefficients = model_fit.polynomial_fit(x[inside], y[inside], current[inside])
    card = {f"{stage}_alpha": alpha, f"{stage}_beta": beta}
    for (i, j), value in coefficients.items():
        if i + j:
            card[f"{stage}_c{i}{j}"] = value
    return card, coefficients


def write_cards(path, cards):
    lines = []
    for band, card in enumerate(cards):
        lines.append(f".model reuband_band{band} reuband")
        lines += [f"+ {key}={value:.12g}" for key, value in card.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# MODEL RUNS

def tone_run(folder, name, values, amplitudes, frequencies, stop):
    text = fill(Path("model/model_tone.sp"), {
        **values, "BAND": TONE_BAND, "STOP": f"{stop:g}", "OUTPUT": f"{name}.txt",
        "AMPLITUDE1": f"{amplitudes[0]:.9g}", "AMPLITUDE2": f"{amplitudes[1]:.9g}",
        "FREQUENCY1": f"{frequencies[0]:.9g}", "FREQUENCY2": f"{frequencies[1]:.9g}"})
    ngspice(folder, name, text, [f"{name}.txt"])
    return wrdata.read(folder / f"{name}.txt", "time", {"v(src)": wrdata.REAL, "v(out)": wrdata.REAL},
                       increasing=False)


def gain_at(table, window, frequencies=(TONE,)):
    source = model_measure.tone_amplitudes(table.scale, table["v(src)"], frequencies, *window)
    output = model_measure.tone_amplitudes(table.scale, table.columns.get("v(out)", table.columns.get("v(rfout)")),
                                           frequencies, *window)
    return model_measure.transducer_gain_db(source[0], output[0])


def macro_tone(folder, values, power_dbm, name):
    text = fill(Path("model/macro_tone.sp"), {
        **values, "AMPLITUDE": f"{model_measure.amplitude_of(power_dbm):.9g}", "STOP": f"{MACRO_STOP:g}",
        "OUTPUT": f"{name}.txt"})
    ngspice(folder, name, text, [f"{name}.txt"])
    table = wrdata.read(folder / f"{name}.txt", "time", {"v(src)": wrdata.REAL, "v(rfout)": wrdata.REAL},
                        increasing=False)
    return gain_at(table, MACRO_WINDOW)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the reuband model at one corner, then run it.")
    parser.add_argument("--transistor-corner", default="tt",
                        help="corner at which the large tone also runs through the extracted macro (default tt)")
    args = parser.parse_args(argv)

    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))
    environment("SPICE_USERINIT_DIR")
    values = {"HEADER": environment("SIGNOFF_HEADER"), "NETLIST": environment("SIGNOFF_NETLIST"),
              "TOP": root / "spice" / "reuband.spice", "CARDS": folder / "cards.spice",
              "OSDI": folder / "reuband.osdi"}
    figures = {}

    # TRANSISTOR RUNS
    outputs = ["op.txt"] + [f"{stem}_band{band}.txt" for band in range(3) for stem in ("sp", "nodes")]
    ngspice(folder, "macro", fill(root / "model" / "macro.sp", values), outputs)
    bias = read_point(folder / "op.txt", BIAS)
    sweep_values, grids = stage_sweeps(bias)
    ngspice(folder, "stages", fill(root / "model" / "stages.sp", {**values, **sweep_values}),
            [f"stage_{stage}.txt" for stage in STAGES])
    sweeps = {stage: read_stage(folder, stage, grids[stage], bias) for stage in STAGES}
    for stage, sweep in sweeps.items():
        figures[f"{stage}_vgs_v"] = sweep[3][0]
        figures[f"{stage}_vds_v"] = sweep[3][1]

    # FIT
    cards = []
    transistor_s21 = []
    fit_error = 0.0
    for band in range(3):
        card, ratios, port_amplitude, error, s21 = fit_band(folder, band)
        fit_error = max(fit_error, error)
        transistor_s21.append(s21)
        for stage in STAGES:
            stage_values, coefficients = stage_card(stage, sweeps[stage], ratios[stage], port_amplitude)
            card.update(stage_values)
            if band == TONE_BAND:
                figures[f"{stage}_current_ma"] = 1e3 * coefficients[(0, 0)]
        cards.append(card)
    write_cards(folder / "cards.spice", cards)
    figures["fit_error_pct"] = 100 * fit_error

    # COMPILE
    result = subprocess.run(["openvaf", str(root / "model" / "reuband.va"), "-o", str(folder / "reuband.osdi")],
                            cwd=folder, capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode or not (folder / "reuband.osdi").is_file():
        raise BenchError(f"openvaf failed (see {folder / 'openvaf.log'})")

    # SMALL SIGNAL
    errors = {}
    for band, centre in enumerate(CENTRES):
        name = f"model_sp_band{band}"
        ngspice(folder, f"model_ac_band{band}", fill(root / "model" / "model_ac.sp", {**values, "BAND": band}),
                [f"{name}.txt"])
        frequency, s = read_sparameters(folder / f"{name}.txt")
        model_db = 20 * np.log10(abs(s[centre_index(frequency, centre), 1, 0]))
        transistor_db = 20 * np.log10(abs(transistor_s21[band]))
        figures[f"s21_{round(centre / 1e6)}_db"] = model_db
        errors[round(centre / 1e6)] = model_db - transistor_db
    _, figures["gain_error_db"] = model_measure.worst_error(errors)

    # LARGE SIGNAL
    small = gain_at(tone_run(folder, "model_small", values, (model_measure.amplitude_of(SMALL_DBM), 0.0),
                             (TONE, TONE + SPACING), MODEL_STOP), MODEL_WINDOW)
    large = gain_at(tone_run(folder, "model_large", values, (model_measure.amplitude_of(LARGE_DBM), 0.0),
                             (TONE, TONE + SPACING), MODEL_STOP), MODEL_WINDOW)
    figures["small_signal_gain_db"] = small
    figures["gain_deviation_db"] = abs(large - small)

    tones = (TONE - SPACING / 2, TONE + SPACING / 2)
    products = (2 * tones[0] - tones[1], 2 * tones[1] - tones[0])
    amplitude = model_measure.amplitude_of(TWO_TONE_DBM)
    table = tone_run(folder, "model_two_tone", values, (amplitude, amplitude), tones, TWO_TONE_STOP)
    spectrum = model_measure.tone_amplitudes(table.scale, table["v(out)"], [*tones, *products], *TWO_TONE_WINDOW)
    figures["iip3_dbm"] = model_measure.intercept_dbm(TWO_TONE_DBM, spectrum[:2], spectrum[2:])

    # TRANSISTOR CHECK
    if os.environ.get("SIGNOFF_CORNER") == args.transistor_corner:
        small = macro_tone(folder, values, SMALL_DBM, "macro_small")
        large = macro_tone(folder, values, LARGE_DBM, "macro_large")
        figures["transistor_gain_deviation_db"] = abs(large - small)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_fit.FitError, model_measure.MeasureError, wrdata.InputError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
