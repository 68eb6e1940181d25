import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))
import headroom  # noqa: E402
import wrdata  # noqa: E402

SCRIPT = ROOT / "python" / "headroom.py"
CASES = ROOT / "tests" / "cases"
CENTRES = [3.432e9, 3.960e9, 4.488e9]
FIGURE = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")

# Saturation voltages and inductor currents at the operating point. The pfet's is negative, as BSIM gives it.
POINT = {"vdsat_feed": -0.180, "i_l1": 1.0e-3, "i_l2": 4.5e-3, "i_l3": -1.0e-3, "i_l4": 4.7e-3}
# The stack nfets' largest vdsat over their pieces, and the pieces of the extracted case
SATURATION = {"m1": 0.125, "m2": 0.100, "m5": 0.135, "m6": 0.140, "m7": 0.120}
GATE_NODES = [("g1", "g1__a_300_400t0"), ("g1", "g1__a_300_400t1"), ("g2", "g2__a_100_200t0"),
              ("g2", "g2__a_100_200t1"), ("g2", "g2__a_100_200t2"), ("g5", "g5__a_500_600t0"),
              ("g5", "g5__a_500_600t1"), ("vdd", "vdd__label13xt1")]
PIECES = {"m1": ["x3", "x4"], "m2": ["x0", "x1", "x2"], "m5": ["x5", "x6"], "m6": ["x7", "x8"], "m7": ["x9", "x10"]}
# DC level and tone amplitude of each drain-source voltage, in V, the same in every band unless changed
SWING = {"m1": (0.40, 0.15), "m2": (1.30, 0.01), "m5": (0.70, 0.03), "m6": (0.42, 0.005), "m7": (1.10, 0.25),
         "feed": (0.52, 0.004)}
HEADROOM = {"m1": 125.0, "m2": 1190.0, "m5": 535.0, "m6": 275.0, "m7": 730.0, "vb2_feed": 336.0}


def tone(level, amplitude, frequency, start=16e-9):
    def model(time):
        return level - amplitude * np.cos(2 * np.pi * frequency * (time - start) + 0.3)
    return model


def time_grid(start=16e-9, stop=20e-9, step=2e-12):
    return np.linspace(start, stop, int(round((stop - start) / step)) + 1)


def show_table(values, per_block=3):
    """vdsat of each device as ngspice's show command prints it, names cut to 21 characters."""
    names = list(values)
    lines = []
    for start in range(0, len(names), per_block):
        block = names[start:start + per_block]
        lines += [" BSIM4v5: Berkeley Short Channel IGFET Model-4",
                  "     device " + " ".join(f"{name[:21]:>21}" for name in block),
                  "      model " + " ".join(f"{'nshort':>21}" for _ in block),
                  "      vdsat " + " ".join(f"{values[name]:>21.6g}" for name in block), ""]
    return "\n".join(lines) + "\n"


def write_saturation(folder, saturation=SATURATION, cells=CASES / "headroom_split" / "cells.spice"):
    """The extracted case's pieces, the largest of each device at its figure and the rest below it,
    among devices of the bias and detector that the post script must pass over."""
    values = {"m.xdut.xbias.xp2a.msky130_fd_pr__pfet_01v8": 0.19,
              "m.xdut.xdet.xsquare.msky130_fd_pr__nfet_01v8": 0.5}
    for device, pieces in PIECES.items():
        for number, piece in enumerate(pieces):
            values[f"m.xdut.xcore.{piece}.msky130_fd_pr__nfet_01v8"] = saturation[device] - 0.01 * number
    (folder / "headroom_vdsat.txt").write_text(show_table(values))
    (folder / "cells.spice").write_text(Path(cells).read_text())


def write_point(folder, point=POINT, rows=1):
    folder.mkdir(parents=True, exist_ok=True)
    columns = {name: np.full(rows, value) for name, value in point.items()}
    wrdata.write(folder / "headroom_op.txt", "point", np.arange(rows, dtype=float), columns)
    if not (folder / "headroom_vdsat.txt").exists():
        write_saturation(folder)
    return folder


def write_band(folder, band, models, time=None):
    time = time_grid() if time is None else time
    columns = {f"vds_{device}": models[device](time) for device in models}
    wrdata.write(folder / f"headroom_band{band}.txt", "time", time, columns)


def write_run(folder, changes=None, point=POINT):
    """A run folder with the swings of SWING, where changes[band][device] replaces a model."""
    write_point(folder, point)
    for band, centre in enumerate(CENTRES):
        models = {device: tone(*swing, centre) for device, swing in SWING.items()}
        models.update((changes or {}).get(band, {}))
        write_band(folder, band, models)
    return folder


def launch(*args, env=None):
    # Many runs go at once, so each is held to one BLAS thread.
    environment = dict(os.environ if env is None else env, PYTHONDONTWRITEBYTECODE="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.Popen([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finish(process):
    stdout, stderr = process.communicate(timeout=120)
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray output line {line!r}"
        figures[match[1]] = float(match[2])
    return process.returncode, figures, stdout, stderr


# KNOWN SWINGS

def test_known_swings_from_command_line(tmp_path):
    code, figures, _, stderr = finish(launch(write_run(tmp_path)))
    assert code == 0, stderr
    assert list(figures) == ["headroom_m1_mv", "headroom_m2_mv", "headroom_m5_mv", "headroom_m6_mv",
                             "headroom_m7_mv", "headroom_vb2_feed_mv", "headroom_min_mv",
                             "current_m1_ma", "current_m2_ma", "current_m6_ma", "current_m5_ma"]
    for name, value in HEADROOM.items():
        assert figures[f"headroom_{name}_mv"] == pytest.approx(value, abs=0.1), name
    assert figures["headroom_min_mv"] == pytest.approx(125.0, abs=0.1)
    assert figures["current_m1_ma"] == pytest.approx(1.0, abs=1e-9)
    assert figures["current_m2_ma"] == pytest.approx(4.5, abs=1e-9)
    assert figures["current_m6_ma"] == pytest.approx(3.5, abs=1e-9)
    assert figures["current_m5_ma"] == pytest.approx(4.7, abs=1e-9)


def test_feed_saturation_voltage_of_either_sign(tmp_path):
    negative = headroom.measure([str(write_run(tmp_path / "negative"))])
    positive = headroom.measure([str(write_run(tmp_path / "positive", point={**POINT, "vdsat_feed": 0.180}))])
    assert negative == positive


def test_signoff_dir_is_the_default_folder(tmp_path):
    code, figures, _, stderr = finish(launch(env=dict(os.environ, SIGNOFF_DIR=str(write_run(tmp_path)))))
    assert code == 0, stderr
    assert figures["headroom_min_mv"] == pytest.approx(125.0, abs=0.1)


@pytest.mark.parametrize("device, name", [("m1", "m1"), ("m6", "m6"), ("feed", "vb2_feed")])
@pytest.mark.parametrize("worst", [0, 2])
def test_least_band_in_either_position(tmp_path, device, name, worst):
    # One band swings 40 mV further down than the other two.
    level, amplitude = SWING[device]
    changes = {worst: {device: tone(level, amplitude + 0.04, CENTRES[worst])}}
    figures = headroom.measure([str(write_run(tmp_path, changes))])
    assert figures[f"headroom_{name}_mv"] == pytest.approx(HEADROOM[name] - 40, abs=0.1)


@pytest.mark.parametrize("feed_vdsat, name, least", [(-0.180, "m1", 125.0), (-0.450, "vb2_feed", 66.0)])
def test_least_device_in_either_position(tmp_path, feed_vdsat, name, least):
    # M1 comes first and the feed last, and a larger feed Vdsat takes the feed below M1.
    figures = headroom.measure([str(write_run(tmp_path, point={**POINT, "vdsat_feed": feed_vdsat}))])
    assert figures["headroom_min_mv"] == pytest.approx(least, abs=0.1)
    assert figures[f"headroom_{name}_mv"] == figures["headroom_min_mv"]


def test_only_the_steady_cycles_count(tmp_path):
    # A start-up dip of 200 mV that decays with 0.2 ns is gone before the last eight periods.
    def settling(time):
        return tone(*SWING["m1"], CENTRES[1])(time) - 0.2 * np.exp(-(time - 16e-9) / 0.2e-9)

    figures = headroom.measure([str(write_run(tmp_path, {1: {"m1": settling}}))])
    assert figures["headroom_m1_mv"] == pytest.approx(125.0, abs=0.1)


def test_cycles_argument(tmp_path):
    # A 200 mV glitch at 17 ns lies inside the last 12 periods at 3.432 GHz (from 16.50 ns) but not
    # inside the last 8 (from 17.67 ns), and the record holds fewer than 20 periods.
    def glitch(time):
        return tone(*SWING["m1"], CENTRES[0])(time) - 0.2 * np.exp(-(((time - 17e-9) / 0.1e-9) ** 2))

    folder = str(write_run(tmp_path, {0: {"m1": glitch}}))
    assert headroom.measure([folder])["headroom_m1_mv"] == pytest.approx(125.0, abs=0.1)
    with pytest.raises(wrdata.InputError, match="not steady"):
        headroom.measure([folder, "--cycles", "12"])
    with pytest.raises(wrdata.InputError, match="periods of the 3.432 GHz tone"):
        headroom.measure([folder, "--cycles", "20"])


def test_operating_point_and_swing_from_ngspice(tmp_path):
    # Sources stand in for the swings: M1's drain at 0.4 V with 0.15 V of 3.432 GHz swing over its
    # source, the rest still, and the op written through a one-point scale as the bench writes it.
    # The extracted case's pieces sit biased in xdut.xcore, and ngspice's own show table gives their
    # vdsat, which the deck also writes piece by piece for the expected figures.
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    cells = CASES / "headroom_split" / "cells.spice"
    (tmp_path / "cells.spice").write_text(cells.read_text())
    pins = "rfin l2 tank mid l4 rfout vb1 vb2 vb5 vb6 sw_mid sw_lo vdd vss"
    bias = {"rfin": 0.3, "l2": 1.6, "tank": 0.9, "mid": 0.5, "l4": 1.6, "vb6": 0.7, "vdd": 1.8,
            "g1": 1.1, "g2": 1.2, "g5": 0.75}
    deck = tmp_path / "headroom.sp"
    lines = ["headroom known answer",
             f".lib {pdk}/libs.tech/ngspice/sky130.lib.spice tt",
             ".include cells.spice",
             f".subckt dut {pins} g1 g2 g5",
             f"xcore {pins} reuband_core",
             # the case's gate nodes are inside the core, so each is reached by its hierarchical name
             *[f"rg{number} {net} xcore.{node} 1" for number, (net, node) in enumerate(GATE_NODES)], ".ends",
             "Vd d 0 sin(0.4 0.15 3.432e9 0)",
             "Vs s 0 0"]
    lines += [f"V{net} n{net} 0 {value}" for net, value in bias.items()]
    lines += [f"xdut {' '.join('n' + net if net in bias else '0' for net in pins.split())} ng1 ng2 ng5 dut"]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              "show m : vdsat > headroom_vdsat.txt",
              "let point = 0"]
    pieces = [piece for group in PIECES.values() for piece in group]
    lines += [f"let vdsat_{piece} = @m.xdut.xcore.{piece}.msky130_fd_pr__nfet_01v8[vdsat]" for piece in pieces]
    lines += [f"let {name} = {value}" for name, value in POINT.items()]
    lines += ["setscale point", "wrdata headroom_op.txt " + " ".join(POINT),
              "wrdata pieces.txt " + " ".join(f"vdsat_{piece}" for piece in pieces)]
    for band, centre in enumerate(CENTRES):
        lines += [f"alter @vd[sin] = [ 0.4 0.15 {centre:g} 0 ]",
                  "tran 2p 20n 16n 2p",
                  "let vds_m1 = v(d) - v(s)"]
        lines += [f"let vds_{device} = v(s) + {SWING[device][0]}" for device in ("m2", "m5", "m6", "m7", "feed")]
        lines += [f"wrdata headroom_band{band}.txt vds_m1 vds_m2 vds_m5 vds_m6 vds_m7 vds_feed"]
    lines += [".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, timeout=120, check=True)

    table = wrdata.read(tmp_path / "pieces.txt", "point", {f"vdsat_{piece}": wrdata.REAL for piece in pieces},
                        min_rows=1)
    largest = {device: max(float(table[f"vdsat_{piece}"][0]) for piece in group) for device, group in PIECES.items()}
    assert all(value > 0.02 for value in largest.values())
    # The case leaves some pieces' drain and source nodes unjoined to their nets, so the pieces
    # of one device sit at different operating points and the largest vdsat must be taken.
    figures = headroom.measure([str(tmp_path)])
    assert figures["headroom_m1_mv"] == pytest.approx((0.25 - largest["m1"]) * 1e3, abs=0.1)
    assert figures["headroom_m6_mv"] == pytest.approx((SWING["m6"][0] - largest["m6"]) * 1e3, abs=1e-3)
    assert figures["headroom_m2_mv"] == pytest.approx((SWING["m2"][0] - largest["m2"]) * 1e3, abs=1e-3)
    assert figures["headroom_m5_mv"] == pytest.approx((SWING["m5"][0] - largest["m5"]) * 1e3, abs=1e-3)
    assert figures["headroom_m7_mv"] == pytest.approx((SWING["m7"][0] - largest["m7"]) * 1e3, abs=1e-3)
    assert figures["current_m6_ma"] == pytest.approx(3.5, abs=1e-9)


# BROKEN INPUTS

def edit_line(path, number, change):
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = change(lines[number])
    path.write_text("".join(lines))


def replace_field(index, text):
    def change(line):
        fields = line.split()
        fields[index] = text
        return " " + " ".join(fields) + "\n"
    return change


def drifting(time):
    return tone(*SWING["m6"], CENTRES[2])(time) + 2e6 * (time - 16e-9)  # 2 mV a ns


OP = "headroom_op.txt"
BAND1 = "headroom_band1.txt"
BROKEN = {
    "op missing": lambda folder: (folder / OP).unlink(),
    "band missing": lambda folder: (folder / "headroom_band2.txt").unlink(),
    "op empty": lambda folder: (folder / OP).write_text(""),
    "op header renamed": lambda folder: edit_line(folder / OP, 0, lambda line: line.replace("point", "index")),
    "op column missing": lambda folder: write_point(folder, {k: v for k, v in POINT.items() if k != "i_l3"}),
    "op column unknown": lambda folder: write_point(folder, {**POINT, "vdsat_m3": 0.1}),
    "op two rows": lambda folder: write_point(folder, rows=2),
    "op non-numeric": lambda folder: edit_line(folder / OP, 1, replace_field(3, "0.1O")),
    "op nan": lambda folder: edit_line(folder / OP, 1, replace_field(2, "nan")),
    "op truncated": lambda folder: (folder / OP).write_text((folder / OP).read_text()[:-20]),
    "nfet vdsat negative": lambda folder: write_point(folder, {**POINT, "vdsat_m5": -0.135}),
    "m6 negative": lambda folder: write_point(folder, {**POINT, "i_l2": 0.5e-3}),
    "stage off": lambda folder: write_point(folder, {**POINT, "i_l4": 2e-7}),
    "band header lost": lambda folder: edit_line(folder / BAND1, 0, lambda line: ""),
    "band column missing": lambda folder: edit_line(folder / BAND1, 0, lambda line: line.replace("vds_m5", "vds_m3")),
    "band non-numeric": lambda folder: edit_line(folder / BAND1, 1500, replace_field(2, "1.3e-0.1")),
    "band nan": lambda folder: edit_line(folder / BAND1, 1800, replace_field(4, "nan")),
    "band truncated row": lambda folder: edit_line(folder / BAND1, 900, lambda line: " ".join(line.split()[:4]) + "\n"),
    "band time reversed": lambda folder: edit_line(folder / BAND1, 1700, replace_field(0, "1.7e-08")),
    "record too short": lambda folder: write_band(folder, 1, {d: tone(*s, CENTRES[1]) for d, s in SWING.items()},
                                                  time_grid(start=18.5e-9)),
    "sampled too coarsely": lambda folder: write_band(folder, 1, {d: tone(*s, CENTRES[1]) for d, s in SWING.items()},
                                                      time_grid(step=20e-12)),
    "still moving": lambda folder: write_band(folder, 2, {**{d: tone(*s, CENTRES[2]) for d, s in SWING.items()},
                                                          "m6": drifting}),
}
ARGUMENTS = {
    "odd cycles": ["--cycles", "7"],
    "one cycle": ["--cycles", "1"],
    "garbled cycles": ["--cycles", "8x"],
    "negative drift": ["--drift", "-1e-3"],
}


@pytest.fixture(scope="module")
def broken_runs(tmp_path_factory):
    processes = {}
    for name, damage in [("intact", lambda folder: None), *BROKEN.items()]:
        folder = write_run(tmp_path_factory.mktemp("broken"))
        damage(folder)
        processes[name] = launch(folder)
    intact = write_run(tmp_path_factory.mktemp("arguments"))
    for name, arguments in ARGUMENTS.items():
        processes[name] = launch(intact, *arguments)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    processes["no folder"] = launch(env=environment)
    processes["folder absent"] = launch(tmp_path_factory.mktemp("absent") / "nothing")
    return {name: finish(process) for name, process in processes.items()}


def test_intact_control_passes(broken_runs):
    code, figures, _, stderr = broken_runs["intact"]
    assert code == 0, stderr
    assert figures["headroom_min_mv"] == pytest.approx(125.0, abs=0.1)


@pytest.mark.parametrize("name", [*BROKEN, *ARGUMENTS, "no folder", "folder absent"])
def test_broken_input_gives_no_figure(broken_runs, name):
    code, figures, stdout, stderr = broken_runs[name]
    assert code != 0
    assert "=" not in stdout
    assert "error" in stderr
