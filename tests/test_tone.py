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
import tone  # noqa: E402
import wrdata  # noqa: E402

SCRIPT = ROOT / "python" / "tone.py"
SEED = 4488
FREQUENCIES = (3.432e9, 3.960e9, 4.488e9)
PHASES = (0.3, -1.1, 2.0)
HIGH = 1.8
FIGURE = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


def bit_wave(boundaries, levels, rise, delay):
    """Piecewise-linear logic level with a ramp of the given rise time at each change."""
    times, values = [0.0], [levels[0]]
    for boundary, before, after in zip(boundaries, levels[:-1], levels[1:]):
        if before != after:
            times += [boundary + delay - rise / 2, boundary + delay + rise / 2]
            values += [before, after]
    return times, values


def record(folder, gains_db, codes=(3, 0, 1, 2, 3), step=220e-9, lead=10e-9, samples=(3e-12, 12e-12),
           pavail_dbm=-30.0, rl=50.0, others_db=None, early_db=None, early=100e-9, skew=0.0, seed=SEED,
           name="whole.txt"):
    """Whole-macro transient: during code c the tone at FREQUENCIES[c] has gain gains_db[c], or
    early_db in the first early seconds of each step. The other tones are absent, or present at
    gain others_db in every step. Step1 switches skew seconds after step0."""
    lengths = [lead if index in (0, len(codes) - 1) else step for index in range(len(codes))]
    boundaries = np.cumsum(lengths)[:-1]
    stop = sum(lengths)

    rng = np.random.default_rng(seed)
    steps = rng.uniform(*samples, int(2 * stop / sum(samples)) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]

    segment = np.searchsorted(boundaries, time, side="right")
    since = time - np.concatenate(([0.0], boundaries))[segment]
    available = 1e-3 * 10 ** (pavail_dbm / 10)
    output = np.full(len(time), 0.9)
    for index, (frequency, phase) in enumerate(zip(FREQUENCIES, PHASES)):
        present = np.array(codes)[segment] == index
        gain = gains_db[index] if early_db is None else np.where(since < early, early_db, gains_db[index])
        amplitude = np.sqrt(2 * rl * available * 10 ** (gain / 10)) * present
        if others_db is not None:
            amplitude = np.where(present, amplitude, np.sqrt(2 * rl * available * 10 ** (others_db / 10)))
        output += amplitude * np.cos(2 * np.pi * frequency * time + phase)

    columns = {"v(rfout)": output}
    for bit, delay in ((0, 0.0), (1, skew)):
        levels = [HIGH * ((code >> bit) & 1) for code in codes]
        columns[f"v(step{bit})"] = np.interp(time, *bit_wave(boundaries, levels, 100e-12, delay))

    folder.mkdir(parents=True, exist_ok=True)
    wrdata.write(folder / name, "time", time, columns)
    return folder


def small(folder, **options):
    """Short record for the broken-input runs, analysed 4 to 14 ns into each step."""
    return record(folder, (14.0, 12.5, 16.0), step=15e-9, lead=5e-9, **options)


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


# KNOWN GAINS

def test_three_steps_from_command_line(tmp_path):
    code, figures, _, stderr = finish(launch(record(tmp_path, (14.0, 12.5, 16.0))))
    assert code == 0, stderr
    assert list(figures) == ["gain_3432_db", "gain_3960_db", "gain_4488_db", "gain_min_db"]
    assert figures == pytest.approx({
        "gain_3432_db": 14.0, "gain_3960_db": 12.5, "gain_4488_db": 16.0, "gain_min_db": 12.5,
    }, abs=1e-4)


@pytest.mark.parametrize("gains", [(10.5, 14.0, 16.0), (16.0, 14.0, 10.5)])
def test_least_gain_in_either_step(tmp_path, gains):
    figures = tone.measure([str(record(tmp_path, gains))])
    assert [figures["gain_3432_db"], figures["gain_3960_db"], figures["gain_4488_db"]] == pytest.approx(gains, abs=1e-4)
    assert figures["gain_min_db"] == pytest.approx(10.5, abs=1e-4)


def test_power_and_load_arguments(tmp_path):
    folder = record(tmp_path, (14.0, 12.5, 16.0), pavail_dbm=-25.0, rl=75.0)
    figures = tone.measure([str(folder), "--pavail-dbm", "-25", "--rl", "75"])
    assert figures["gain_min_db"] == pytest.approx(12.5, abs=1e-4)

    # 3 dB less available power reads as 3 dB more gain, and a doubled load as 3 dB less.
    figures = tone.measure([str(folder), "--pavail-dbm", "-28", "--rl", "150"])
    assert figures["gain_3432_db"] == pytest.approx(14.0 + 3.0 - 10 * math.log10(2), abs=1e-4)


def test_step_order_and_file_argument(tmp_path):
    # Steps run 2, 0, 1 and the record starts in code 1, so the first code 1 run is incomplete.
    folder = record(tmp_path, (11.0, 13.0, 15.0), codes=(1, 2, 0, 1, 3), name="whole_ss.txt")
    figures = tone.measure([str(folder), "--file", "whole_ss.txt"])
    assert figures["gain_3960_db"] == pytest.approx(13.0, abs=1e-4)
    assert figures["gain_min_db"] == pytest.approx(11.0, abs=1e-4)


def test_brief_code_between_steps_is_ignored(tmp_path):
    # Step0 falls 50 ps before step1 rises, so 1 to 2 passes through code 0, ahead of the real step 0.
    folder = record(tmp_path, (14.0, 12.5, 16.0), codes=(3, 1, 2, 0, 3), skew=50e-12)
    figures = tone.measure([str(folder)])
    assert figures["gain_3432_db"] == pytest.approx(14.0, abs=1e-4)

    with pytest.raises(wrdata.InputError, match=r"step 0 ends [45]\.?\d*e-11 s after the step's start"):
        tone.measure([str(folder), "--glitch", "1e-12"])


def test_record_opening_in_step_zero(tmp_path):
    # The whole bench starts in pass-through, where the step code is already 0.
    folder = record(tmp_path, (13.0, 11.5, 15.0), codes=(0, 1, 2, 3), lead=220e-9)
    with pytest.raises(wrdata.InputError, match="no interval of step code 0 with a known start"):
        tone.measure([str(folder)])
    figures = tone.measure([str(folder), "--open-start"])
    assert figures["gain_3432_db"] == pytest.approx(13.0, abs=1e-4)
    assert figures["gain_min_db"] == pytest.approx(11.5, abs=1e-4)


def test_record_ending_in_the_last_step(tmp_path):
    # The whole bench stops soon after the last step's window, before the step ends.
    folder = record(tmp_path, (13.0, 11.5, 15.0), codes=(3, 0, 1, 2), lead=201e-9)
    assert tone.measure([str(folder)])["gain_4488_db"] == pytest.approx(15.0, abs=1e-4)

    folder = record(tmp_path, (13.0, 11.5, 15.0), codes=(3, 0, 1, 2), lead=199e-9)
    with pytest.raises(wrdata.InputError, match="the record ends 1.99e-07 s after the step's start"):
        tone.measure([str(folder)])


def test_settle_and_window_arguments(tmp_path):
    # Each step holds 6 dB less for its first 100 ns. Read from 150 ns it gives the settled
    # gains, and from 40 to 90 ns the early ones.
    folder = record(tmp_path, (14.0, 12.5, 16.0), early_db=8.0)
    figures = tone.measure([str(folder)])
    assert [figures["gain_3432_db"], figures["gain_3960_db"], figures["gain_4488_db"]] == pytest.approx(
        [14.0, 12.5, 16.0], abs=1e-4)
    figures = tone.measure([str(folder), "--settle", "40e-9", "--window", "50e-9"])
    assert figures["gain_min_db"] == pytest.approx(8.0, abs=1e-4)

    figures = tone.measure([str(small(tmp_path)), "--settle", "4e-9", "--window", "10e-9"])
    assert figures["gain_4488_db"] == pytest.approx(16.0, abs=1e-4)


def test_each_step_read_at_its_own_tone(tmp_path):
    # The other two tones stay in every step at -10 dB, 22.5 dB or more below each step's own
    # tone. A step read at the wrong tone would give -10 dB.
    figures = tone.measure([str(record(tmp_path, (14.0, 12.5, 16.0), others_db=-10.0))])
    assert figures == pytest.approx({
        "gain_3432_db": 14.0, "gain_3960_db": 12.5, "gain_4488_db": 16.0, "gain_min_db": 12.5,
    }, abs=1e-4)


def test_steps_read_at_each_others_tones_fail(tmp_path):
    folder = record(tmp_path, (14.0, 12.5, 16.0))
    with pytest.raises(wrdata.InputError, match="step 0 carries 3.432 GHz .* below its own tone at 3.96 GHz"):
        tone.measure([str(folder), "--freqs", "3.960e9,4.488e9,3.432e9"])


def test_three_tones_at_once_fail(tmp_path):
    # All three tones in every step, as a three-tone generator gives. The joint fit still
    # separates them exactly on this linear record, which a lower isolation lets through.
    folder = record(tmp_path, (14.0, 12.5, 16.0), others_db=8.0)
    with pytest.raises(wrdata.InputError, match="step 0 carries .* 6.0 dB below its own tone at 3.432 GHz, less than 20 dB"):
        tone.measure([str(folder)])
    figures = tone.measure([str(folder), "--isolation-db", "4"])
    assert figures["gain_3960_db"] == pytest.approx(12.5, abs=1e-4)


def test_compressing_amplifier_from_ngspice(tmp_path):
    # A -30 dBm tone from 50 ohm into a 50 ohm input gives 10 mV peak. An amplifier of
    # 10 x - 13333.3 x^3 then gives 0.1 - 0.75 x 13333.3 x 1e-6 = 0.09 V at the fundamental,
    # 0.9 times its small-signal output, so 20 + 20 log 0.9 = 19.085 dB at every step. The
    # generator moves to each step's tone at the step's start, as in the whole bench.
    deck = tmp_path / "whole.sp"
    deck.write_text("""whole macro stand-in
Bcw cw 0 v = 0.02*sin(2*pi*(time < 170n ? 3.432e9*time : time < 320n ? 3.432e9*170n + 3.96e9*(time - 170n)
+    : 3.432e9*170n + 3.96e9*150n + 4.488e9*(time - 320n)))
Rs cw in 50
Rin in 0 50
Bamp rfout 0 v = 10*v(in) - 13333.333*v(in)*v(in)*v(in)
Rload rfout 0 50
Vb0 step0 0 pwl(0 0 170n 0 170.1n 1.8 320n 1.8 320.1n 0 470n 0 470.1n 1.8)
Vb1 step1 0 pwl(0 1.8 20n 1.8 20.1n 0 320n 0 320.1n 1.8)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 500n 0 8p
wrdata whole.txt v(rfout) v(step0) v(step1)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    figures = tone.measure([str(tmp_path), "--settle", "60e-9", "--window", "50e-9"])
    expected = 20 + 20 * math.log10(0.9)
    assert figures == pytest.approx({"gain_3432_db": expected, "gain_3960_db": expected, "gain_4488_db": expected,
                                     "gain_min_db": expected}, abs=2e-3)


# BROKEN INPUTS

def edit_line(path, number, change):
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = change(lines[number])
    path.write_text("".join(lines))


def edit_all(path, change):
    path.write_text("".join(change(line) for line in path.read_text().splitlines(keepends=True)))


def replace_field(index, text):
    def change(line):
        fields = line.split()
        fields[index] = text
        return " " + " ".join(fields) + "\n"
    return change


WHOLE = "whole.txt"
BROKEN = {
    "missing": lambda folder: (folder / WHOLE).unlink(),
    "empty": lambda folder: (folder / WHOLE).write_text(""),
    "header renamed": lambda folder: edit_line(folder / WHOLE, 0, lambda line: line.replace("v(rfout)", "v(out)  ")),
    "header lost": lambda folder: edit_line(folder / WHOLE, 0, lambda line: ""),
    "column missing": lambda folder: edit_all(folder / WHOLE, lambda line: " ".join(line.split()[:3]) + "\n"),
    "column extra": lambda folder: edit_all(folder / WHOLE, lambda line: line.rstrip() + (" v(rfin)\n" if "time" in line else " 0.0\n")),
    "non-numeric": lambda folder: edit_line(folder / WHOLE, 1500, replace_field(1, "O.9")),
    "nan": lambda folder: edit_line(folder / WHOLE, 3000, replace_field(3, "nan")),
    "truncated row": lambda folder: edit_line(folder / WHOLE, 2500, lambda line: " ".join(line.split()[:2]) + "\n"),
    "truncated file": lambda folder: (folder / WHOLE).write_text((folder / WHOLE).read_text()[:-30]),
    "step 2 absent": lambda folder: small(folder, codes=(3, 0, 1, 3)),
    "record ends in step 2's window": lambda folder: small(folder, codes=(3, 0, 1, 2)),
    "coarse samples": lambda folder: small(folder, samples=(20e-12, 40e-12)),
}
WINDOW = ["--settle", "4e-9", "--window", "10e-9"]
ARGUMENTS = {
    "window too long": ["--settle", "4e-9", "--window", "20e-9"],
    "settled past the step": ["--settle", "12e-9", "--window", "10e-9"],
    "zero settle": ["--settle", "0", "--window", "10e-9"],
    "tones too close": [*WINDOW, "--freqs", "3.432e9,3.435e9,4.488e9"],
    "repeated tone": [*WINDOW, "--freqs", "3.432e9,3.432e9,4.488e9"],
    "zero load": [*WINDOW, "--rl", "0"],
    "zero isolation": [*WINDOW, "--isolation-db", "0"],
}


@pytest.fixture(scope="module")
def broken_runs(tmp_path_factory):
    processes = {}
    for name, damage in [("intact", lambda folder: None), *BROKEN.items()]:
        folder = small(tmp_path_factory.mktemp("broken"))
        damage(folder)
        processes[name] = launch(folder, *WINDOW)
    intact = small(tmp_path_factory.mktemp("arguments"))
    for name, arguments in ARGUMENTS.items():
        processes[name] = launch(intact, *arguments)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    processes["no folder"] = launch(*WINDOW, env=environment)
    return {name: finish(process) for name, process in processes.items()}


def test_intact_control_passes(broken_runs):
    code, figures, _, stderr = broken_runs["intact"]
    assert code == 0, stderr
    assert figures["gain_min_db"] == pytest.approx(12.5, abs=1e-4)


@pytest.mark.parametrize("name", [*BROKEN, *ARGUMENTS, "no folder"])
def test_broken_input_gives_no_figure(broken_runs, name):
    code, figures, stdout, stderr = broken_runs[name]
    assert code != 0
    assert "=" not in stdout
    assert "error" in stderr
