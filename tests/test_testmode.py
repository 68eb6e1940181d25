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
WINDOWS = ["--quiet", "0", "10e-9", "--tone", "200e-9", "220e-9",
           "--monitor-band", "240e-9", "260e-9", "--monitor-pd", "640e-9", "660e-9"]
FIGURE = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
SEED = 20240613

# bench timing and time constants
TONE_START = 10e-9
BAND_STOP = 220e-9
RELEASE = 2e-9
POWER_DOWN = 260e-9
MONITOR_STOP = 660e-9
DETECTOR_TAU = 29e-9
MONITOR_TAU = 34e-9


def time_grid(seed, step, stop):
    steps = np.random.default_rng(seed).uniform(0.4 * step, 1.6 * step, int(stop / step) + 1000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def decay(time, start, tau):
    return np.exp(-np.clip(time - start, 0, None) / tau)


def mean_decay(window, start, tau):
    """Exact mean of exp(-(t - start) / tau) over a window after start."""
    first, last = window
    return tau * (np.exp(-(first - start) / tau) - np.exp(-(last - start) / tau)) / (last - first)


def band_run(folder, index, quiet, rise, ripple, step):
    # From the operating point, the tone from 10 ns, and the detector's ripple at twice the tone.
    time = time_grid(SEED + index, step, BAND_STOP)
    tone = (3.432e9, 3.960e9, 4.488e9)[index]
    level = quiet + rise * (1 - decay(time, TONE_START, DETECTOR_TAU))
    level = level + ripple * (time >= TONE_START) * np.sin(2 * np.pi * 2 * tone * time)
    wrdata.write(folder / f"testmode_band{index}.txt", "time", time, {"v(atest)": level})


def monitor_run(folder, band, pd):
    time = np.linspace(0, MONITOR_STOP, 1321)
    on = band * (1 - decay(time, RELEASE, MONITOR_TAU))
    at_power_down = band * (1 - decay(POWER_DOWN, RELEASE, MONITOR_TAU))
    off = pd + (at_power_down - pd) * decay(time, POWER_DOWN, MONITOR_TAU)
    wrdata.write(folder / "testmode_monitor.txt", "time", time, {"v(atest)": np.where(time < POWER_DOWN, on, off)})


def record(folder, quiet=(0.31, 0.30, 0.29), rises=(0.120, 0.090, 0.150), monitor=(0.183, 14e-6),
           ripple=0.0, step=0.2e-9):
    folder.mkdir(parents=True, exist_ok=True)
    for index, (level, rise) in enumerate(zip(quiet, rises)):
        band_run(folder, index, level, rise, ripple, step)
    monitor_run(folder, *monitor)
    return folder


def expected(rises=(0.120, 0.090, 0.150), monitor=(0.183, 14e-6)):
    """Figures of a record, in mV, with the tone and monitor windows read before they settle."""
    settled = 1 - mean_decay((200e-9, 220e-9), TONE_START, DETECTOR_TAU)
    figures = {f"rise_{name}_mv": rise * settled * 1e3 for name, rise in zip((3432, 3960, 4488), rises)}
    figures["rise_min_mv"] = min(figures.values())
    band, pd = monitor
    figures["monitor_band_mv"] = band * (1 - mean_decay((240e-9, 260e-9), RELEASE, MONITOR_TAU)) * 1e3
    at_power_down = band * (1 - np.exp(-(POWER_DOWN - RELEASE) / MONITOR_TAU))
    figures["monitor_pd_mv"] = (pd + (at_power_down - pd) * mean_decay((640e-9, 660e-9), POWER_DOWN, MONITOR_TAU)) * 1e3
    return figures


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
    # 1 mV of ripple at twice the tone, on a time grid near the bench's 10 ps step
    figures = testmode.measure([str(record(tmp_path, ripple=1e-3, step=10e-12)), *WINDOWS])
    assert figures == pytest.approx(expected(), abs=0.01)
    assert figures["monitor_pd_mv"] == pytest.approx(expected()["monitor_pd_mv"], abs=1e-4)


def test_windows_read_before_the_detector_settles(tmp_path):
    # About seven time constants after the tone, so the rise reads about 0.1% low, as in the bench.
    figures = testmode.measure([str(record(tmp_path)), *WINDOWS])
    assert figures["rise_3432_mv"] == pytest.approx(120.0 * (1 - np.exp(-200 / 29)), abs=0.01)
    assert 119.8 < figures["rise_3432_mv"] < 119.9
    assert figures["monitor_pd_mv"] == pytest.approx(0.0159, abs=1e-4)


@pytest.mark.parametrize("rises", [(0.05, 0.12, 0.15), (0.12, 0.05, 0.15), (0.15, 0.12, 0.05)])
def test_least_rise_in_any_band(tmp_path, rises):
    figures = testmode.measure([str(record(tmp_path, rises=rises)), *WINDOWS])
    assert figures["rise_min_mv"] == pytest.approx(expected(rises)["rise_min_mv"], abs=0.01)
    assert figures["rise_min_mv"] == pytest.approx(50.0, abs=0.1)


def test_rise_is_tone_less_quiet(tmp_path):
    # equal tone levels over unequal quiet levels, so a rise taken from the wrong window shows
    rises = (0.20, 0.15, 0.10)
    figures = testmode.measure([str(record(tmp_path, quiet=(0.25, 0.30, 0.35), rises=rises)), *WINDOWS])
    assert [figures[name] for name in ("rise_3432_mv", "rise_3960_mv", "rise_4488_mv")] == pytest.approx(
        [expected(rises)[name] for name in ("rise_3432_mv", "rise_3960_mv", "rise_4488_mv")], abs=0.01)


def test_a_falling_output_gives_a_negative_rise(tmp_path):
    rises = (0.12, -0.02, 0.15)
    figures = testmode.measure([str(record(tmp_path, rises=rises)), *WINDOWS])
    assert figures["rise_min_mv"] == pytest.approx(expected(rises)["rise_min_mv"], abs=0.01)
    assert figures["rise_min_mv"] < -19.9


def test_monitor_windows_are_not_swapped(tmp_path):
    monitor = (0.150, 0.020)
    figures = testmode.measure([str(record(tmp_path, monitor=monitor)), *WINDOWS])
    assert figures["monitor_band_mv"] == pytest.approx(expected(monitor=monitor)["monitor_band_mv"], abs=0.01)
    assert figures["monitor_pd_mv"] == pytest.approx(expected(monitor=monitor)["monitor_pd_mv"], abs=0.01)
    assert figures["monitor_pd_mv"] == pytest.approx(20.0, abs=0.1)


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
    "nan": lambda folder: edit_line(folder / "testmode_band2.txt", 1050, replace_field(1, "nan")),
    "truncated row": lambda folder: edit_line(folder / "testmode_band0.txt", 500, lambda line: line.split()[0] + "\n"),
    "truncated file": lambda folder: (folder / "testmode_band2.txt").write_text(
        (folder / "testmode_band2.txt").read_text()[:-10]),
    "band run short": lambda folder: wrdata.write(folder / "testmode_band1.txt", "time", np.linspace(0, 210e-9, 2101),
                                                  {"v(atest)": np.full(2101, 0.3)}),
    "monitor short": lambda folder: wrdata.write(folder / "testmode_monitor.txt", "time", np.linspace(0, 500e-9, 1001),
                                                 {"v(atest)": np.full(1001, 0.18)}),
}
ARGUMENTS = {
    "quiet after tone": ["--quiet", "200e-9", "220e-9", "--tone", "0", "10e-9", *WINDOWS[6:]],
    "quiet overlaps tone": ["--quiet", "0", "210e-9", *WINDOWS[3:]],
    "empty window": ["--quiet", "10e-9", "0", *WINDOWS[3:]],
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
    assert figures["rise_min_mv"] == pytest.approx(expected()["rise_min_mv"], abs=0.01)


@pytest.mark.parametrize("name", [*BROKEN, *ARGUMENTS, "no folder"])
def test_broken_input_gives_no_figure(broken_runs, name):
    code, figures, stdout, stderr = broken_runs[name]
    assert code != 0
    assert "=" not in stdout
    assert "error" in stderr
