import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))
import noise  # noqa: E402
import wrdata  # noqa: E402

SCRIPT = ROOT / "python" / "noise.py"
CASES = ROOT / "tests" / "cases"
CENTRES = {"noise_band0": 3.432e9, "noise_band1": 3.960e9, "noise_band2": 4.488e9}
FIGURE = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


def db(factor):
    return 10 * math.log10(factor)


def write_set(folder, noise_db, rs=50.0, t0=290.0, slope=0.0, offset=-37e6, output=True):
    """Sweep of 11 points 10 MHz apart that puts the centre between two points.

    The written density is the amplifier's alone, as with a noiseless source resistor.
    Its power is linear in frequency, so linear interpolation is exact, and the noise
    factor at the centre is the given one.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for (stem, centre), value in zip(CENTRES.items(), noise_db):
        frequency = centre + offset + 10e6 * np.arange(11)
        excess = (10 ** (value / 10) - 1) * (1 + slope * (frequency - centre) / 1e9)
        density = np.sqrt(excess * 4 * BOLTZMANN * t0 * rs)
        columns = {"inoise_spectrum": density}
        if output:
            columns["onoise_spectrum"] = 3.1 * density
        wrdata.write(folder / f"{stem}.txt", "frequency", frequency, columns)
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


# KNOWN NOISE FACTORS

def test_flat_case_from_command_line():
    code, figures, _, stderr = finish(launch(CASES / "noise_flat"))
    assert code == 0, stderr
    assert figures == pytest.approx({
        "nf_3432_db": db(2.0), "nf_3960_db": db(3.0), "nf_4488_db": db(1.5), "nf_max_db": db(3.0),
    }, abs=1e-6)


@pytest.mark.parametrize("values", [(4.5, 2.0, 3.0), (2.0, 3.0, 4.5), (1.0, 4.5, 0.5)])
def test_worst_band_in_any_position(tmp_path, values):
    figures = noise.measure([str(write_set(tmp_path, values, slope=0.8))])
    assert [figures["nf_3432_db"], figures["nf_3960_db"], figures["nf_4488_db"]] == pytest.approx(values, abs=1e-6)
    assert figures["nf_max_db"] == pytest.approx(max(values), abs=1e-6)


def test_source_resistance_and_temperature(tmp_path):
    folder = write_set(tmp_path, (2.0, 3.0, 4.0), rs=75.0, t0=300.0, output=False)
    figures = noise.measure([str(folder), "--rs", "75", "--t0", "300"])
    assert figures["nf_max_db"] == pytest.approx(4.0, abs=1e-6)

    # A doubled source resistance halves the amplifier's share, F - 1.
    figures = noise.measure([str(folder), "--rs", "150", "--t0", "300"])
    assert figures["nf_3432_db"] == pytest.approx(db(1 + (10 ** 0.2 - 1) / 2), abs=1e-6)
    figures = noise.measure([str(folder), "--rs", "75", "--t0", "600"])
    assert figures["nf_4488_db"] == pytest.approx(db(1 + (10 ** 0.4 - 1) / 2), abs=1e-6)


def test_single_point_at_the_centre(tmp_path):
    folder = write_set(tmp_path, (3.0, 3.5, 4.0))
    for stem, centre in CENTRES.items():
        table = wrdata.read(folder / f"{stem}.txt", "frequency", noise.COLUMNS, noise.OPTIONAL)
        value = np.interp(centre, table.scale, table["inoise_spectrum"])
        wrdata.write(folder / f"{stem}.txt", "frequency", [centre], {"inoise_spectrum": [value]})
    figures = noise.measure([str(folder)])
    assert figures["nf_4488_db"] == pytest.approx(4.0, abs=1e-6)


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr


def test_resistive_divider_from_ngspice(tmp_path):
    # A shunt resistor equal to the noiseless source, at 290 K, gives a noise factor of exactly 2.
    for stem, centre in CENTRES.items():
        deck = tmp_path / f"{stem}.sp"
        deck.write_text(f"""noise of a matched divider
Vs s 0 dc 0 ac 1
Rs s in 50 noisy=0
Rshunt in 0 50
Eamp out 0 in 0 10
Rload out 0 50 noisy=0
.temp 16.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) Vs lin 5 {centre - 40e6:.6g} {centre + 60e6:.6g}
setplot noise1
wrdata {stem}.txt inoise_spectrum onoise_spectrum
.endc
.end
""")
        run_ngspice(deck, tmp_path)
    figures = noise.measure([str(tmp_path)])
    for name in ("nf_3432_db", "nf_3960_db", "nf_4488_db", "nf_max_db"):
        assert figures[name] == pytest.approx(db(2.0), abs=1e-4)


PAD_LOSS = 10 ** 0.6  # 6 dB


@pytest.mark.parametrize("deck, kelvin", [("pad_290k.sp", 290.0), ("pad_85c.sp", 358.15)])
def test_matched_pad_from_ngspice(tmp_path, deck, kelvin):
    # A matched pad of loss L at temperature T has F = 1 + (L - 1) T / 290, so F = L at 290 K.
    shutil.copy(CASES / "noise_pad" / deck, tmp_path)
    run_ngspice(tmp_path / deck, tmp_path)
    figures = noise.measure([str(tmp_path)])
    expected = db(1 + (PAD_LOSS - 1) * kelvin / 290)
    for name in ("nf_3432_db", "nf_3960_db", "nf_4488_db", "nf_max_db"):
        assert figures[name] == pytest.approx(expected, abs=0.02)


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
    "missing first": lambda folder: (folder / "noise_band0.txt").unlink(),
    "missing last": lambda folder: (folder / "noise_band2.txt").unlink(),
    "empty": lambda folder: (folder / "noise_band1.txt").write_text(""),
    "header renamed": lambda folder: edit_line(folder / "noise_band0.txt", 0, lambda line: line.replace("inoise_spectrum", "inoise")),
    "header scale": lambda folder: edit_line(folder / "noise_band0.txt", 0, lambda line: line.replace("frequency", "time")),
    "header unknown": lambda folder: edit_line(folder / "noise_band2.txt", 0, lambda line: line.replace("onoise_spectrum", "v(out)")),
    "header lost": lambda folder: edit_line(folder / "noise_band1.txt", 0, lambda line: ""),
    "complex noise": lambda folder: edit_line(folder / "noise_band1.txt", 0, lambda line: line.replace("onoise_spectrum", "inoise_spectrum")),
    "non-numeric": lambda folder: edit_line(folder / "noise_band2.txt", 5, replace_field(1, "1.2e-09x")),
    "nan": lambda folder: edit_line(folder / "noise_band0.txt", 4, replace_field(1, "NaN")),
    "truncated row": lambda folder: edit_line(folder / "noise_band1.txt", 6, lambda line: " ".join(line.split()[:2]) + "\n"),
    "truncated file": lambda folder: (folder / "noise_band2.txt").write_text((folder / "noise_band2.txt").read_text()[:-9]),
    "zero density": lambda folder: edit_line(folder / "noise_band1.txt", 3, replace_field(1, "0.0")),
    "sweep above centre": lambda folder: write_set(folder, (2.0, 3.0, 4.0), offset=+5e6),
    "sweep below centre": lambda folder: write_set(folder, (2.0, 3.0, 4.0), offset=-120e6),
}


@pytest.fixture(scope="module")
def broken_runs(tmp_path_factory):
    processes = {}
    for name, damage in [("intact", lambda folder: None), *BROKEN.items()]:
        folder = write_set(tmp_path_factory.mktemp("broken"), (2.0, 3.0, 4.0))
        damage(folder)
        processes[name] = launch(folder)
    intact = write_set(tmp_path_factory.mktemp("arguments"), (2.0, 3.0, 4.0))
    processes["negative rs"] = launch(intact, "--rs", "-50")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    processes["no folder"] = launch(env=environment)
    return {name: finish(process) for name, process in processes.items()}


def test_intact_control_passes(broken_runs):
    code, figures, _, stderr = broken_runs["intact"]
    assert code == 0, stderr
    assert figures["nf_max_db"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("name", [*BROKEN, "negative rs", "no folder"])
def test_broken_input_gives_no_figure(broken_runs, name):
    code, figures, stdout, stderr = broken_runs[name]
    assert code != 0
    assert "=" not in stdout
    assert "error" in stderr
