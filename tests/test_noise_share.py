import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
import noise_share  # noqa: E402
import wrdata  # noqa: E402

SCRIPT = ROOT / "python" / "noise_share.py"
SOURCE = "onoise_rsrc"
M1 = "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8"
L3 = "onoise_r.xdut.xl3.rloss"


def write(folder, shares, source_pct, rs=50.0, t0=290.0, extra=None, drop=()):
    """noise1 plot of three points, from a bench whose source resistor is noiseless.

    Each device's output power and the source's 4 k T0 Rs, carried by the gain onoise / inoise,
    are the given shares of their sum.
    """
    frequency = np.array([3.428e9, 3.432e9, 3.436e9])
    total = 4e-18
    source = total * source_pct / 100
    gain_squared = source / (4 * BOLTZMANN * t0 * rs)
    output = total - source
    columns = {"frequency": frequency, "inoise_spectrum": np.full(3, np.sqrt(output / gain_squared))}
    columns["onoise_spectrum"] = np.full(3, np.sqrt(output))
    for name, share in shares.items():
        columns[name] = np.full(3, np.sqrt(total * share / 100))
    # sub-terms repeat a device's noise and must not be counted again
    if M1 in shares:
        columns[M1 + ".id"] = columns[M1] * 0.9
    if L3 in shares:
        columns[L3 + "_thermal"] = columns[L3]
    columns.update(extra or {})
    for name in drop:
        del columns[name]
    folder.mkdir(parents=True, exist_ok=True)
    wrdata.write(folder / "noise_share.txt", "frequency", frequency, columns)
    return folder


# KNOWN SHARES

def test_known_shares(tmp_path):
    figures = noise_share.measure([str(write(tmp_path, {M1: 35.0, L3: 25.0}, 40.0))])
    assert figures["share_src_pct"] == pytest.approx(40.0)
    assert figures["share_core_xm1_pct"] == pytest.approx(35.0)
    assert figures["share_xl3_rloss_pct"] == pytest.approx(25.0)
    assert figures["share_sum_pct"] == pytest.approx(100.0)


def test_source_temperature_and_resistance(tmp_path):
    folder = write(tmp_path, {M1: 35.0, L3: 25.0}, 40.0, rs=75.0, t0=300.0)
    figures = noise_share.measure([str(folder), "--rs", "75", "--t0", "300"])
    assert figures["share_src_pct"] == pytest.approx(40.0)

    # A doubled source temperature doubles the source's power against the devices' 60 %.
    figures = noise_share.measure([str(folder), "--rs", "75", "--t0", "600"])
    assert figures["share_src_pct"] == pytest.approx(100 * 80 / 140)
    assert figures["share_core_xm1_pct"] == pytest.approx(100 * 35 / 140)

    # A halved source resistance halves it.
    figures = noise_share.measure([str(folder), "--rs", "37.5", "--t0", "300"])
    assert figures["share_src_pct"] == pytest.approx(100 * 20 / 80)
    assert figures["share_sum_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("order", [(M1, L3), (L3, M1)])
def test_largest_share_first_in_either_order(tmp_path, order):
    shares = dict(zip(order, (60.0, 25.0)))
    figures = noise_share.measure([str(write(tmp_path, shares, 15.0))])
    names = [name for name in figures if name != "share_sum_pct"]
    assert names[0] == "share_" + noise_share.label(order[0]) + "_pct"
    assert figures[names[0]] == pytest.approx(60.0)
    assert names[-1] == "share_src_pct"


def test_source_first_when_largest(tmp_path):
    figures = noise_share.measure([str(write(tmp_path, {M1: 20.0, L3: 10.0}, 70.0))])
    assert list(figures)[0] == "share_src_pct"
    assert figures["share_src_pct"] == pytest.approx(70.0)


def test_small_shares_are_left_out(tmp_path):
    figures = noise_share.measure([str(write(tmp_path, {M1: 19.8, L3: 0.2}, 80.0))])
    assert "share_xl3_rloss_pct" not in figures
    assert figures["share_sum_pct"] == pytest.approx(100.0)


def test_matched_divider_from_ngspice(tmp_path):
    # A shunt resistor equal to the noiseless source, at 290 K, gives half of the output noise.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "share.sp"
    deck.write_text("""noise shares of a matched divider
Vs s 0 dc 0 ac 1
Rsrc s in 50 noisy=0
Rshunt in 0 50
Eamp out 0 in 0 10
Rseries out load 30
Rload load 0 50 noisy=0
.temp 16.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(load) Vs lin 3 3.428e9 3.436e9 1
setplot noise1
wrdata noise_share.txt all
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    # Rseries at 290 K gives 4 k T 30 (50 / 80)^2 at the output, against 4 k T 50 (1/2)^2 100 (50 / 80)^2
    # from each of the source and the shunt.
    series = 30.0
    each = 50 * 0.25 * 100
    figures = noise_share.measure([str(tmp_path), "--least", "0.01"])
    assert figures["share_src_pct"] == pytest.approx(100 * each / (2 * each + series), abs=1e-3)
    assert figures["share_shunt_pct"] == pytest.approx(100 * each / (2 * each + series), abs=1e-3)
    assert figures["share_series_pct"] == pytest.approx(100 * series / (2 * each + series), abs=1e-3)
    assert figures["share_sum_pct"] == pytest.approx(100.0, abs=1e-3)


# BROKEN INPUTS

def run(folder, *arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), *arguments],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


BROKEN = {
    "missing_total": lambda folder: write(folder, {M1: 50.0}, 50.0, drop=["onoise_spectrum"]),
    "missing_input": lambda folder: write(folder, {M1: 50.0}, 50.0, drop=["inoise_spectrum"]),
    "shares_short": lambda folder: write(folder, {M1: 30.0}, 50.0, extra={L3: np.full(3, 1e-10)}),
    "no_devices": lambda folder: write(folder, {}, 50.0),
    "noisy_source": lambda folder: write(folder, {M1: 50.0}, 50.0, extra={SOURCE: np.full(3, 1e-9)}),
    "zero_input": lambda folder: write(folder, {M1: 50.0}, 50.0, extra={"inoise_spectrum": np.zeros(3)}),
    "no_file": lambda folder: folder.mkdir(),
}


def garble(folder):
    write(folder, {M1: 50.0}, 50.0)
    path = folder / "noise_share.txt"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")


BROKEN["garbled"] = garble


@pytest.mark.parametrize("case", list(BROKEN))
def test_broken_input_gives_no_figure(tmp_path, case):
    folder = tmp_path / case
    BROKEN[case](folder)
    code, stdout, stderr = run(folder)
    assert code != 0
    assert " = " not in stdout
    assert "error" in stderr


def test_intact_control_passes(tmp_path):
    code, stdout, stderr = run(write(tmp_path, {M1: 50.0}, 50.0))
    assert code == 0, stderr
    assert "share_src_pct = 50" in stdout


def test_frequency_off_the_sweep_fails(tmp_path):
    code, stdout, _ = run(write(tmp_path, {M1: 50.0}, 50.0), "--frequency", "4.488e9")
    assert code != 0 and " = " not in stdout
