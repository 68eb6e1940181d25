import math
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
import settle  # noqa: E402
import wrdata  # noqa: E402

SCRIPT = ROOT / "python" / "settle.py"
SEED = 20240611
RELEASE = 100.123e-9
STOP = 2e-6
FIGURE = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


def time_grid(seed=SEED, low=0.05e-9, high=0.5e-9, start=0.0):
    steps = np.random.default_rng(seed).uniform(low, high, int(2 * (STOP - start) / (low + high)) + 100)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= STOP]


def wake(time, full, tau, release=RELEASE):
    after = np.clip(time - release, 0, None)
    return np.where(time >= release, full * -np.expm1(-after / tau), 1e-12)


def triangle(time, start, peak, stop, height):
    return np.interp(time, [start, peak, stop], [0.0, height, 0.0])


def write(folder, columns, time=None, name="wake.txt"):
    folder.mkdir(parents=True, exist_ok=True)
    time = time_grid() if time is None else time
    wrdata.write(folder / name, "time", time, {column: model(time) for column, model in columns.items()})
    return folder


STAGES = {
    "i_m1": lambda time: wake(time, 1e-3, 20e-9),
    "i_m2": lambda time: wake(time, -2e-4, 35e-9),
    "i_m5": lambda time: wake(time, 5e-5, 12e-9),
}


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


# EXPONENTIAL WAKE-UP

def test_exponential_stages_from_command_line(tmp_path):
    folder = write(tmp_path, STAGES)
    code, figures, _, stderr = finish(launch(folder, "--release", RELEASE))
    assert code == 0, stderr
    assert list(figures) == ["settle_ns", "settle_m1_ns", "settle_m2_ns", "settle_m5_ns"]
    assert figures["settle_m1_ns"] == pytest.approx(20 * math.log(50), abs=0.01)
    assert figures["settle_m2_ns"] == pytest.approx(35 * math.log(50), abs=0.01)
    assert figures["settle_m5_ns"] == pytest.approx(12 * math.log(50), abs=0.01)
    assert figures["settle_ns"] == pytest.approx(35 * math.log(50), abs=0.01)


@pytest.mark.parametrize("taus", [(40e-9, 10e-9, 15e-9), (10e-9, 15e-9, 40e-9)])
def test_slowest_stage_in_either_position(tmp_path, taus):
    columns = {f"i_m{index}": (lambda tau: lambda time: wake(time, 3e-4, tau))(tau) for index, tau in enumerate(taus)}
    figures = settle.measure([str(write(tmp_path, columns)), "--release", str(RELEASE)])
    assert figures["settle_ns"] == pytest.approx(40 * math.log(50), abs=0.01)
    for index, tau in enumerate(taus):
        assert figures[f"settle_m{index}_ns"] == pytest.approx(tau * 1e9 * math.log(50), abs=0.01)


def test_tolerance_argument(tmp_path):
    figures = settle.measure([str(write(tmp_path, STAGES)), "--release", str(RELEASE), "--tol", "0.01"])
    assert figures["settle_m1_ns"] == pytest.approx(20 * math.log(100), abs=0.01)


@pytest.mark.parametrize("height", [0.1, -0.1])
def test_late_excursion_sets_the_time(tmp_path, height):
    # Settled by 60 ns, then a 10% bump from 300 ns to 330 ns peaking at 310 ns: its falling
    # side is back inside 2% at 330 - 20 * 0.2 = 326 ns.
    def bumped(time):
        return wake(time, 2e-3, 5e-9) * (1 + triangle(time, 300e-9, 310e-9, 330e-9, height))

    figures = settle.measure([str(write(tmp_path, {"i_m6": bumped})), "--release", str(RELEASE)])
    assert figures["settle_m6_ns"] == pytest.approx(326 - RELEASE * 1e9, abs=1e-3)


def test_stage_on_by_the_first_sample_gives_zero(tmp_path):
    columns = {"i(vbias)": lambda time: np.where(time > RELEASE, 1e-3, 0.0), **STAGES}
    figures = settle.measure([str(write(tmp_path, columns)), "--release", str(RELEASE)])
    assert figures["settle_vbias_ns"] == 0.0
    assert figures["settle_ns"] == pytest.approx(35 * math.log(50), abs=0.01)


def test_file_argument_and_signoff_dir(tmp_path):
    write(tmp_path, STAGES, name="wake_tt.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    code, figures, _, stderr = finish(launch("--file", "wake_tt.txt", "--release", RELEASE, env=environment))
    assert code == 0, stderr
    assert figures["settle_ns"] == pytest.approx(35 * math.log(50), abs=0.01)


def test_resistor_capacitor_stages_from_ngspice(tmp_path):
    # Each stage charges through a divider: tau = (R || R) * C, 5 ns and 20 ns.
    deck = tmp_path / "wake.sp"
    deck.write_text("""wake-up of two divider stages
Vpd pd 0 pwl(0 0 100n 0 100.01n 1.8)
R1 pd a 1k
C1 a 0 10p
R2 a 0 1k
R3 pd b 2k
C3 b 0 20p
R4 b 0 2k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 1u
let i_m1 = v(a)/1k
let i_m2 = -v(b)/2k
wrdata wake.txt i_m1 i_m2
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    figures = settle.measure([str(tmp_path), "--release", "100.005e-9"])
    assert figures["settle_m1_ns"] == pytest.approx(5 * math.log(50), abs=0.02)
    assert figures["settle_m2_ns"] == pytest.approx(20 * math.log(50), abs=0.02)
    assert figures["settle_ns"] == figures["settle_m2_ns"]


# TWO WAKES

RELEASE2 = 1200.456e-9
POWER_DOWN = 1000e-9
TWO_WAKES = ["--release", str(RELEASE), "--power-down", str(POWER_DOWN), "--release", str(RELEASE2)]


def two_wakes(first, second, tau_off=5e-9):
    """Current of a stage woken twice: (final, tau) of each on-period, and its fall in power-down."""
    def model(time):
        on_first = wake(time, first[0], first[1])
        at_power_down = first[0] * -np.expm1(-(POWER_DOWN - RELEASE) / first[1])
        off = at_power_down * np.exp(-np.clip(time - POWER_DOWN, 0, None) / tau_off)
        return np.where(time < POWER_DOWN, on_first,
                        np.where(time < RELEASE2, off, wake(time, second[0], second[1], RELEASE2)))
    return model


TWO_STAGES = {
    "i_m1": two_wakes((1e-3, 20e-9), (1e-3, 30e-9)),
    "i_m5": two_wakes((5e-3, 12e-9), (5e-3, 45e-9)),
}


def settled(tau_ns):
    return pytest.approx(tau_ns * math.log(50), abs=0.01)


def test_two_wakes_from_command_line(tmp_path):
    folder = write(tmp_path, TWO_STAGES)
    code, figures, _, stderr = finish(launch(folder, *TWO_WAKES))
    assert code == 0, stderr
    assert list(figures) == ["settle_ns", "settle_wake1_ns", "settle_wake2_ns",
                             "settle_m1_ns", "settle_m1_wake1_ns", "settle_m1_wake2_ns",
                             "settle_m5_ns", "settle_m5_wake1_ns", "settle_m5_wake2_ns"]
    assert figures["settle_m1_wake1_ns"] == settled(20)
    assert figures["settle_m1_wake2_ns"] == settled(30)
    assert figures["settle_m1_ns"] == settled(30)
    assert figures["settle_m5_wake1_ns"] == settled(12)
    assert figures["settle_m5_wake2_ns"] == settled(45)
    assert figures["settle_m5_ns"] == settled(45)
    assert figures["settle_wake1_ns"] == settled(20)
    assert figures["settle_wake2_ns"] == settled(45)
    assert figures["settle_ns"] == settled(45)


@pytest.mark.parametrize("first, second", [(40, 10), (10, 40)])
def test_slow_wake_in_either_position(tmp_path, first, second):
    columns = {
        "i_m2": two_wakes((2e-3, first * 1e-9), (2e-3, second * 1e-9)),
        "i_m6": two_wakes((-3e-3, 8e-9), (-3e-3, 8e-9)),
    }
    figures = settle.measure([str(write(tmp_path, columns)), *TWO_WAKES])
    assert figures["settle_m2_wake1_ns"] == settled(first)
    assert figures["settle_m2_wake2_ns"] == settled(second)
    assert figures["settle_m2_ns"] == settled(40)
    assert figures["settle_m6_ns"] == settled(8)
    assert figures["settle_ns"] == settled(40)


def test_releases_in_any_order(tmp_path):
    folder = str(write(tmp_path, TWO_STAGES))
    reversed_order = ["--release", str(RELEASE2), "--power-down", str(POWER_DOWN), "--release", str(RELEASE)]
    assert settle.measure([folder, *reversed_order]) == settle.measure([folder, *TWO_WAKES])


def test_each_wake_settles_to_its_own_final_value(tmp_path):
    # The second on-period ends 25% higher, so the first judged against the record's end would never settle.
    columns = {"i_m1": two_wakes((1e-3, 20e-9), (1.25e-3, 30e-9))}
    figures = settle.measure([str(write(tmp_path, columns)), *TWO_WAKES])
    assert figures["settle_m1_wake1_ns"] == settled(20)
    assert figures["settle_m1_wake2_ns"] == settled(30)


def test_last_on_period_may_end_in_power_down(tmp_path):
    # A third power-down after the second release closes the second on-period before the record ends.
    def model(time):
        fall = np.exp(-np.clip(time - 1800e-9, 0, None) / 5e-9)
        return two_wakes((1e-3, 20e-9), (1e-3, 30e-9))(time) * fall

    figures = settle.measure([str(write(tmp_path, {"i_m1": model})), *TWO_WAKES, "--power-down", "1800e-9"])
    assert figures["settle_m1_wake2_ns"] == settled(30)


def test_two_wakes_from_ngspice(tmp_path):
    # Divider stages as above, powered down for 200 ns (ten time constants of the slower) between the wakes.
    deck = tmp_path / "wake.sp"
    deck.write_text("""two wakes of two divider stages
Vpd pd 0 pwl(0 0 100n 0 100.01n 1.8 400n 1.8 400.01n 0 600n 0 600.01n 1.8)
R1 pd a 1k
C1 a 0 10p
R2 a 0 1k
R3 pd b 2k
C3 b 0 20p
R4 b 0 2k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 1u
let i_m1 = v(a)/1k
let i_m2 = -v(b)/2k
wrdata wake.txt i_m1 i_m2
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    figures = settle.measure([str(tmp_path), "--release", "100.005e-9", "--power-down", "400e-9",
                              "--release", "600.005e-9"])
    for wake_number in (1, 2):
        assert figures[f"settle_m1_wake{wake_number}_ns"] == pytest.approx(5 * math.log(50), abs=0.02)
        assert figures[f"settle_m2_wake{wake_number}_ns"] == pytest.approx(20 * math.log(50), abs=0.02)
    assert figures["settle_ns"] == figures["settle_m2_ns"]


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


WAKE = "wake.txt"
BROKEN = {
    "missing": lambda folder: (folder / WAKE).unlink(),
    "empty": lambda folder: (folder / WAKE).write_text(""),
    "header renamed": lambda folder: edit_line(folder / WAKE, 0, lambda line: line.replace("time", "tim")),
    "header lost": lambda folder: edit_line(folder / WAKE, 0, lambda line: ""),
    "header repeated name": lambda folder: edit_line(folder / WAKE, 0, lambda line: line.replace("i_m5", "i_m2")),
    "header name clash": lambda folder: edit_line(folder / WAKE, 0, lambda line: line.replace("i_m5", "i(m2)")),
    "non-numeric": lambda folder: edit_line(folder / WAKE, 900, replace_field(2, "2.0e-04.1")),
    "nan": lambda folder: edit_line(folder / WAKE, 3000, replace_field(1, "nan")),
    "truncated row": lambda folder: edit_line(folder / WAKE, 2000, lambda line: " ".join(line.split()[:3]) + "\n"),
    "truncated file": lambda folder: (folder / WAKE).write_text((folder / WAKE).read_text()[:-20]),
    "time reversed": lambda folder: edit_line(folder / WAKE, 100, replace_field(0, "9.0e-07")),
    "stage never on": lambda folder: write(folder, {**STAGES, "i_m6": lambda time: wake(time, 4e-7, 5e-9)}),
    "still moving": lambda folder: write(folder, {**STAGES, "i_m6": lambda time: wake(time, 1e-3, 800e-9)}),
    "record starts late": lambda folder: write(folder, STAGES, time=time_grid(start=150e-9)),
}
ARGUMENTS = {
    "release after end": ["--release", "2.5e-6"],
    "release before start": ["--release=-1e-9"],
    "release too late": ["--release", "1.9e-6"],
    "no release": [],
    "negative tolerance": ["--release", str(RELEASE), "--tol", "-0.02"],
}
TWO_WAKES_BROKEN = {
    "two wakes intact": (TWO_STAGES, TWO_WAKES),
    "first wake still moving": ({**TWO_STAGES, "i_m6": two_wakes((1e-3, 300e-9), (1e-3, 10e-9))}, TWO_WAKES),
    "second wake still moving": ({**TWO_STAGES, "i_m6": two_wakes((1e-3, 10e-9), (1e-3, 300e-9))}, TWO_WAKES),
    "second wake never on": ({**TWO_STAGES, "i_m6": two_wakes((1e-3, 10e-9), (4e-7, 10e-9))}, TWO_WAKES),
    "still on at second release": ({**TWO_STAGES, "i_m6": two_wakes((1e-3, 10e-9), (1e-3, 10e-9), 100e-9)},
                                   TWO_WAKES),
    "power-down given late": (TWO_STAGES, ["--release", str(RELEASE), "--power-down", "1005e-9",
                                           "--release", str(RELEASE2)]),
    "no power-down": (TWO_STAGES, ["--release", str(RELEASE), "--release", str(RELEASE2)]),
    "two power-downs": (TWO_STAGES, [*TWO_WAKES, "--power-down", "1100e-9"]),
    "power-down before release": (TWO_STAGES, [*TWO_WAKES, "--power-down", "50e-9"]),
    "power-down after end": (TWO_STAGES, [*TWO_WAKES, "--power-down", "2.5e-6"]),
    "power-down at release": (TWO_STAGES, [*TWO_WAKES, "--power-down", str(RELEASE2)]),
    "release twice": (TWO_STAGES, [*TWO_WAKES, "--release", str(RELEASE2)]),
    "power-down garbled": (TWO_STAGES, ["--release", str(RELEASE), "--power-down", "1e-6x",
                                        "--release", str(RELEASE2)]),
}


@pytest.fixture(scope="module")
def broken_runs(tmp_path_factory):
    processes = {}
    for name, damage in [("intact", lambda folder: None), *BROKEN.items()]:
        folder = write(tmp_path_factory.mktemp("broken"), STAGES)
        damage(folder)
        processes[name] = launch(folder, "--release", RELEASE)
    intact = write(tmp_path_factory.mktemp("arguments"), STAGES)
    for name, arguments in ARGUMENTS.items():
        processes[name] = launch(intact, *arguments)
    for name, (columns, arguments) in TWO_WAKES_BROKEN.items():
        processes[name] = launch(write(tmp_path_factory.mktemp("two"), columns), *arguments)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    processes["no folder"] = launch("--release", RELEASE, env=environment)
    return {name: finish(process) for name, process in processes.items()}


def test_intact_control_passes(broken_runs):
    code, figures, _, stderr = broken_runs["intact"]
    assert code == 0, stderr
    assert figures["settle_ns"] == pytest.approx(35 * math.log(50), abs=0.01)
    code, figures, _, stderr = broken_runs["two wakes intact"]
    assert code == 0, stderr
    assert figures["settle_ns"] == settled(45)


@pytest.mark.parametrize("name", [*BROKEN, *ARGUMENTS, *list(TWO_WAKES_BROKEN)[1:], "no folder"])
def test_broken_input_gives_no_figure(broken_runs, name):
    code, figures, stdout, stderr = broken_runs[name]
    assert code != 0
    assert "=" not in stdout
    assert "error" in stderr
