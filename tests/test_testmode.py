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
import testmode  # noqa: E402
import wrdata  # noqa: E402

SCRIPT = ROOT / "python" / "testmode.py"
CASES = ROOT / "tests" / "cases"
WINDOWS = ["--quiet", "460e-9", "480e-9", "--tone", "780e-9", "800e-9",
           "--monitor-band", "380e-9", "400e-9", "--monitor-pd", "780e-9", "800e-9"]
FIGURE = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
SEED = 20240613


def time_grid(seed, step, stop=800e-9):
    steps = np.random.default_rng(seed).uniform(0.4 * step, 1.6 * step, int(stop / step) + 1000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def settle(time, start, before, after, tau):
    """before until start, then an exponential approach to after."""
    elapsed = np.clip(time - start, 0, None)
    return np.where(time < start, before, after + (before - after) * np.exp(-elapsed / tau))


def band_run(folder, index, quiet, rise, ripple, step):
    # Out of power-down at 2 ns, the tone from 480 ns; the detector's ripple at twice the tone.
    time = time_grid(SEED + index, step)
    level = settle(time, 2e-9, 0.0, quiet, 29e-9)
    level = settle(time, 480e-9, level, quiet + rise, 29e-9) if rise else level
    tone = (3.432e9, 3.960e9, 4.488e9)[index]
    level = level + ripple * (time >= 480e-9) * np.sin(2 * np.pi * 2 * tone * time)
    wrdata.write(folder / f"testmode_band{index}.txt", "time", time, {"v(atest)": level})


def monitor_run(folder, band, pd):
    time = np.linspace(0, 800e-9, 1601)
    level = settle(time, 2e-9, 0.0, band, 25e-9)
    level = settle(time, 400e-9, level, pd, 25e-9)
    wrdata.write(folder / "testmode_monitor.txt", "time", time, {"v(atest)": level})


def record(folder, quiet=(0.31, 0.30, 0.29), rises=(0.120, 0.090, 0.150), monitor=(0.183, 14e-6),
           ripple=0.0, step=0.2e-9):
    folder.mkdir(parents=True, exist_ok=True)
    for index, (level, rise) in enumerate(zip(quiet, rises)):
        band_run(folder, index, level, rise, ripple, step)
    monitor_run(folder, *monitor)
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


# KNOWN RISES AND MONITOR LEVELS

def test_steps_case_from_command_line():
    code, figures, _, stderr = finish(launch(CASES / "testmode_steps", *WINDOWS))
    assert code == 0, stderr
    assert figures == pytest.approx({"rise_3432_mv": 120.0, "rise_3960_mv": 90.0, "rise_4488_mv": 150.0,
                                     "rise_min_mv": 90.0, "monitor_band_mv": 183.0, "monitor_pd_mv": 0.014}, abs=1e-6)


def test_settling_record_with_ripple(tmp_path):
    # 1 mV of ripple at twice the tone, on a time grid near the bench's 5 ps
    figures = testmode.measure([str(record(tmp_path, ripple=1e-3, step=10e-12)), *WINDOWS])
    assert figures["rise_3432_mv"] == pytest.approx(120.0, abs=0.01)
    assert figures["rise_3960_mv"] == pytest.approx(90.0, abs=0.01)
    assert figures["rise_4488_mv"] == pytest.approx(150.0, abs=0.01)
    assert figures["monitor_band_mv"] == pytest.approx(183.0, abs=0.01)
    assert figures["monitor_pd_mv"] == pytest.approx(0.014, abs=1e-4)


@pytest.mark.parametrize("rises", [(0.05, 0.12, 0.15), (0.12, 0.05, 0.15), (0.15, 0.12, 0.05)])
def test_least_rise_in_any_band(tmp_path, rises):
    figures = testmode.measure([str(record(tmp_path, rises=rises)), *WINDOWS])
    assert figures["rise_min_mv"] == pytest.approx(50.0, abs=0.01)


def test_rise_is_tone_less_quiet(tmp_path):
    # equal tone levels over unequal quiet levels, so a rise taken from the wrong window shows
    figures = testmode.measure([str(record(tmp_path, quiet=(0.25, 0.30, 0.35), rises=(0.20, 0.15, 0.10))), *WINDOWS])
    assert [figures[name] for name in ("rise_3432_mv", "rise_3960_mv", "rise_4488_mv")] == pytest.approx(
        [200.0, 150.0, 100.0], abs=0.01)


def test_a_falling_output_gives_a_negative_rise(tmp_path):
    figures = testmode.measure([str(record(tmp_path, rises=(0.12, -0.02, 0.15))), *WINDOWS])
    assert figures["rise_min_mv"] == pytest.approx(-20.0, abs=0.01)


def test_monitor_windows_are_not_swapped(tmp_path):
    figures = testmode.measure([str(record(tmp_path, monitor=(0.150, 0.020))), *WINDOWS])
    assert figures["monitor_band_mv"] == pytest.approx(150.0, abs=0.01)
    assert figures["monitor_pd_mv"] == pytest.approx(20.0, abs=0.01)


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


BROKEN = {
    "band missing": lambda folder: (folder / "testmode_band1.txt").unlink(),
    "monitor missing": lambda folder: (folder / "testmode_monitor.txt").unlink(),
    "empty": lambda folder: (folder / "testmode_band2.txt").write_text(""),
    "header renamed": lambda folder: edit_line(folder / "testmode_band0.txt", 0, lambda line: line.replace("v(atest)", "v(rfout)")),
    "header lost": lambda folder: edit_line(folder / "testmode_monitor.txt", 0, lambda line: ""),
    "non-numeric": lambda folder: edit_line(folder / "testmode_band1.txt", 300, replace_field(1, "0.3l")),
    "nan": lambda folder: edit_line(folder / "testmode_band2.txt", 3500, replace_field(1, "nan")),
    "truncated row": lambda folder: edit_line(folder / "testmode_band0.txt", 2000, lambda line: line.split()[0] + "\n"),
    "truncated file": lambda folder: (folder / "testmode_band2.txt").write_text(
        (folder / "testmode_band2.txt").read_text()[:-10]),
    "band run short": lambda folder: wrdata.write(folder / "testmode_band1.txt", "time", np.linspace(0, 600e-9, 20001),
                                                  {"v(atest)": np.full(20001, 0.3)}),
    "monitor short": lambda folder: wrdata.write(folder / "testmode_monitor.txt", "time", np.linspace(0, 500e-9, 1001),
                                                 {"v(atest)": np.full(1001, 0.18)}),
}
ARGUMENTS = {
    "quiet after tone": ["--quiet", "780e-9", "800e-9", "--tone", "460e-9", "480e-9", *WINDOWS[6:]],
    "quiet overlaps tone": ["--quiet", "460e-9", "790e-9", *WINDOWS[3:]],
    "empty window": ["--quiet", "480e-9", "460e-9", *WINDOWS[3:]],
    "window past the end": WINDOWS[:-1] + ["900e-9"],
    "no monitor window": WINDOWS[:9],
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
    assert figures["rise_min_mv"] == pytest.approx(90.0, abs=0.01)


@pytest.mark.parametrize("name", [*BROKEN, *ARGUMENTS, "no folder"])
def test_broken_input_gives_no_figure(broken_runs, name):
    code, figures, stdout, stderr = broken_runs[name]
    assert code != 0
    assert "=" not in stdout
    assert "error" in stderr
