import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))
import power  # noqa: E402
import wrdata  # noqa: E402

SCRIPT = ROOT / "python" / "power.py"
CASES = ROOT / "tests" / "cases"
WINDOWS = ["--normal", "0", "100e-9", "--test", "300e-9", "400e-9",
           "--pd", "900e-9", "1000e-9", "--pd", "1300e-9", "1400e-9", "--pd", "1700e-9", "1800e-9"]
FIGURE = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
SEED = 20240612


def record(folder, normal_ma=9.8, test_ma=10.2, pd_na=(4.0, 6.0, 2.0), vdd=1.8, ringing=0.0, name="power.txt"):
    """Supply record on an uneven time grid, with 0.2 ns edges and a spike after each, as in the power bench."""
    folder.mkdir(parents=True, exist_ok=True)
    steps = np.random.default_rng(SEED).uniform(0.05e-9, 0.6e-9, 8000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < 1800e-9], 1800e-9)
    edges = [100e-9, 400e-9, 1000e-9, 1400e-9]
    levels = [normal_ma * 1e-3, test_ma * 1e-3, *(value * 1e-9 for value in pd_na)]
    corners = [0.0, *(at for edge in edges for at in (edge, edge + 0.2e-9)), time[-1]]
    # ngspice puts a time point on every corner of a PWL source
    time = np.union1d(time, corners)
    current = np.interp(time, corners, np.repeat(levels, 2))
    for edge in edges:
        after = time - edge - 0.2e-9
        current += np.where(after >= 0, 2e-3 * np.exp(-np.clip(after, 0, None) / 2e-9), 0.0)
    current += ringing * (-1) ** np.arange(len(time))
    wrdata.write(folder / name, "time", time, {"v(vdd)": np.full_like(time, vdd), "i(vdd)": -current})
    return folder


def launch(*args, env=None):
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


# KNOWN POWER AND CURRENT

def test_steps_case_from_command_line():
    code, figures, _, stderr = finish(launch(CASES / "power_steps", *WINDOWS))
    assert code == 0, stderr
    assert figures == pytest.approx({"normal_mw": 17.64, "test_mw": 18.36, "supply_mw": 18.36, "pd_ua": 0.006,
                                     "pd0_ua": 0.004, "pd1_ua": 0.006, "pd2_ua": 0.002}, rel=1e-6)


@pytest.mark.parametrize("normal_ma, test_ma", [(9.8, 10.2), (10.2, 9.8)])
def test_supply_is_the_worse_mode_in_either_order(tmp_path, normal_ma, test_ma):
    figures = power.measure([str(record(tmp_path, normal_ma, test_ma)), *WINDOWS])
    assert figures["normal_mw"] == pytest.approx(1.8 * normal_ma, rel=1e-6)
    assert figures["test_mw"] == pytest.approx(1.8 * test_ma, rel=1e-6)
    assert figures["supply_mw"] == pytest.approx(1.8 * 10.2, rel=1e-6)


@pytest.mark.parametrize("pd_na", [(7.0, 3.0, 1.0), (3.0, 7.0, 1.0), (1.0, 3.0, 7.0)])
def test_power_down_is_the_worst_state_in_any_position(tmp_path, pd_na):
    figures = power.measure([str(record(tmp_path, pd_na=pd_na)), *WINDOWS])
    assert figures["pd_ua"] == pytest.approx(0.007, rel=1e-6)
    assert [figures[f"pd{index}_ua"] for index in range(3)] == pytest.approx([value / 1e3 for value in pd_na], rel=1e-6)


def test_power_follows_the_supply_voltage(tmp_path):
    figures = power.measure([str(record(tmp_path, vdd=1.62)), *WINDOWS])
    assert figures["normal_mw"] == pytest.approx(1.62 * 9.8, rel=1e-6)
    assert figures["pd_ua"] == pytest.approx(0.006, rel=1e-6)


def test_two_power_down_windows(tmp_path):
    figures = power.measure([str(record(tmp_path)), *WINDOWS[:-3]])
    assert figures["pd_ua"] == pytest.approx(0.006, rel=1e-6)
    assert "pd2_ua" not in figures


def test_load_steps_from_ngspice(tmp_path):
    # A current load of 10 and 12 mA from 1.8 V, then 5, 9 and 3 nA, with a capacitor on the supply.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "power.sp").write_text("""supply steps
Vdd vdd 0 1.8
Rwire vdd load 0.1
Cdec load 0 10p
Iload load 0 pwl(0 10m 100n 10m 100.2n 12m 400n 12m 400.2n 5n 1000n 5n 1000.2n 9n 1400n 9n 1400.2n 3n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd)
option method=gear
tran 0.5n 1800n
wrdata power.txt v(vdd) i(vdd)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "power.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = power.measure([str(tmp_path), *WINDOWS])
    assert figures["normal_mw"] == pytest.approx(18.0, rel=1e-4)
    assert figures["test_mw"] == pytest.approx(21.6, rel=1e-4)
    assert figures["pd_ua"] == pytest.approx(0.009, rel=1e-3)
    assert figures["pd0_ua"] == pytest.approx(0.005, rel=1e-3)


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


FILE = "power.txt"
BROKEN = {
    "missing": lambda folder: (folder / FILE).unlink(),
    "empty": lambda folder: (folder / FILE).write_text(""),
    "header renamed": lambda folder: edit_line(folder / FILE, 0, lambda line: line.replace("i(vdd)", "i(vss)")),
    "header lost": lambda folder: edit_line(folder / FILE, 0, lambda line: ""),
    "non-numeric": lambda folder: edit_line(folder / FILE, 900, replace_field(2, "-9.8e-03x")),
    "nan": lambda folder: edit_line(folder / FILE, 4000, replace_field(2, "nan")),
    "truncated row": lambda folder: edit_line(folder / FILE, 2000, lambda line: " ".join(line.split()[:2]) + "\n"),
    "truncated file": lambda folder: (folder / FILE).write_text((folder / FILE).read_text()[:-2000]),
    "time backwards": lambda folder: edit_line(folder / FILE, 3000, replace_field(0, "1e-9")),
    "ringing": lambda folder: record(folder, ringing=3e-6),
}
ARGUMENTS = {
    "window past the end": WINDOWS[:-1] + ["1900e-9"],
    "window before the start": ["--normal", "-0.00000001", "100e-9", *WINDOWS[3:]],
    "empty window": ["--normal", "100e-9", "0", *WINDOWS[3:]],
    "window too short": ["--normal", "50e-9", "51e-9", *WINDOWS[3:]],
    "no power-down window": WINDOWS[:6],
    "no test window": WINDOWS[:3] + WINDOWS[6:],
    "window of one time": ["--normal", "50e-9", *WINDOWS[3:]],
}


@pytest.fixture(scope="module")
def broken_runs(tmp_path_factory):
    processes = {}
    for name, damage in [("intact", lambda folder: None), *BROKEN.items()]:
        folder = record(tmp_path_factory.mktemp("broken"))
        damage(folder)
        processes[name] = launch(folder, *WINDOWS)
    intact = record(tmp_path_factory.mktemp("arguments"))
    for name, arguments in ARGUMENTS.items():
        processes[name] = launch(intact, *arguments)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    processes["no folder"] = launch(*WINDOWS, env=environment)
    return {name: finish(process) for name, process in processes.items()}


def test_intact_control_passes(broken_runs):
    code, figures, _, stderr = broken_runs["intact"]
    assert code == 0, stderr
    assert figures["supply_mw"] == pytest.approx(18.36, rel=1e-6)


@pytest.mark.parametrize("name", [*BROKEN, *ARGUMENTS, "no folder"])
def test_broken_input_gives_no_figure(broken_runs, name):
    code, figures, stdout, stderr = broken_runs[name]
    assert code != 0
    assert "=" not in stdout
    assert "error" in stderr
