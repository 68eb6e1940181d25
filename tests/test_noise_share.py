import os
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
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "spice" / "reuband_core.spice"
SOURCE = "onoise_rsrc"
M1 = "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8"
L3 = "onoise_r.xdut.xl3.rloss"


def write(folder, shares, source_pct, rs=50.0, t0=290.0, extra=None, drop=(), cells=SCHEMATIC):
    """noise1 plot of three points, from a bench whose source resistor is noiseless.

    Each device's output power and the source's 4 k T0 Rs, carried by the gain onoise / inoise,
    are the given shares of their sum. cells is copied to the run folder as cells.spice.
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
    if cells is not None:
        shutil.copyfile(cells, folder / "cells.spice")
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
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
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
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", OPENBLAS_NUM_THREADS="1")
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), *arguments],
                          capture_output=True, text=True, env=environment)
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


# EXTRACTED CORE

def finger(instance):
    return f"onoise.m.xdut.xcore.{instance}.msky130_fd_pr__nfet_01v8"


def piece(instance, part="rbody"):
    return f"onoise_r.xdut.xcore.{instance}.x0.{part}"


def wire(name):
    return f"onoise_r.xdut.xcore.{name}"


SPLIT = {  # noise column: share in percent
    finger("x0"): 10.0,
    finger("x1"): 8.0,
    finger("x2"): 6.0,
    finger("x3"): 9.0,
    finger("x4"): 9.0,
    piece("x5"): 2.0,
    piece("x5", "rhead"): 0.5,
    piece("x6"): 2.0,
    piece("x8"): 1.5,
    wire("rw0"): 1.0,
    wire("rw1"): 1.0,
    wire("rw2"): 1.0,
    wire("rw3"): 1.0,
    wire("rw4"): 1.0,
    wire("rw5"): 1.0,
    wire("rw6"): 0.5,
    wire("rw7"): 0.5,
    L3: 10.0,
    "onoise_r.xdut.rwtank": 1.0,
}
SPLIT_SOURCE = 34.0
SPLIT_GROUPS = {  # label: share in percent
    "core_xm2": 24.0,
    "core_xm1": 18.0,
    "core_xr2_xr2b": 4.5,
    "core_xrb2": 1.5,
    "core_wire_g2": 4.0,
    "core_wire_mid": 2.0,
    "core_wire_rfin": 1.0,
    "xl3_rloss": 10.0,
    "rwtank": 1.0,
}


def test_split_devices_group_under_schematic_names(tmp_path):
    folder = write(tmp_path, SPLIT, SPLIT_SOURCE, cells=CASES / "noise_share_split" / "cells.spice")
    figures = noise_share.measure([str(folder), "--least", "0.1"])
    shares = {name[len("share_"):-len("_pct")]: value for name, value in figures.items()
              if name.startswith("share_") and name != "share_sum_pct"}
    assert shares == pytest.approx({**SPLIT_GROUPS, "src": SPLIT_SOURCE})
    for name, share in SPLIT_GROUPS.items():
        assert figures[f"term_{name}"] == pytest.approx(share / SPLIT_SOURCE)
    assert "term_src" not in figures
    assert figures["share_sum_pct"] == pytest.approx(100.0)


def test_terms_follow_their_shares(tmp_path):
    folder = write(tmp_path, SPLIT, SPLIT_SOURCE, cells=CASES / "noise_share_split" / "cells.spice")
    names = list(noise_share.measure([str(folder), "--least", "5"]))
    assert names == ["share_src_pct", "share_core_xm2_pct", "term_core_xm2", "share_core_xm1_pct", "term_core_xm1",
                     "share_xl3_rloss_pct", "term_xl3_rloss", "share_sum_pct"]


def test_swapped_drain_and_source_join_their_device(tmp_path):
    # x1 and x4 list their drain and source the other way round from the schematic
    shares = {finger("x0"): 30.0, finger("x1"): 20.0, finger("x3"): 15.0, finger("x4"): 15.0}
    folder = write(tmp_path, shares, 20.0, cells=CASES / "noise_share_split" / "cells.spice")
    figures = noise_share.measure([str(folder)])
    assert figures["share_core_xm2_pct"] == pytest.approx(50.0)
    assert figures["share_core_xm1_pct"] == pytest.approx(30.0)
    assert figures["term_core_xm2"] == pytest.approx(2.5)
    assert figures["term_core_xm1"] == pytest.approx(1.5)


def test_schematic_core_keeps_its_names(tmp_path):
    shares = {
        M1: 20.0,
        finger("xm2"): 25.0,
        "onoise_r.xdut.xcore.xr2.x0.rbody": 3.0,
        "onoise_r.xdut.xcore.xr2b.x0.rbody": 3.0,
        "onoise_r.xdut.xcore.xrb1.x0.rbody": 2.0,
        "onoise_r.xdut.xcore.xrb1.x0.rhead": 1.0,
        L3: 6.0,
    }
    figures = noise_share.measure([str(write(tmp_path, shares, 40.0))])
    assert figures["share_core_xm1_pct"] == pytest.approx(20.0)
    assert figures["share_core_xm2_pct"] == pytest.approx(25.0)
    assert figures["share_core_xr2_pct"] == pytest.approx(3.0)
    assert figures["share_core_xr2b_pct"] == pytest.approx(3.0)
    assert figures["share_core_xrb1_pct"] == pytest.approx(3.0)
    assert figures["term_core_xm2"] == pytest.approx(25.0 / 40.0)


def fails_with(folder, *words, arguments=()):
    code, stdout, stderr = run(folder, *arguments)
    assert code != 0
    assert " = " not in stdout
    for word in words:
        assert word in stderr, stderr


def test_unmatched_instance_fails(tmp_path):
    shares = {finger("x0"): 30.0, finger("x1"): 20.0, finger("x2"): 10.0}
    folder = write(tmp_path, shares, 40.0, cells=CASES / "noise_share_unmatched" / "cells.spice")
    fails_with(folder, "x2", "matches no device")


def test_instance_matching_two_devices_fails(tmp_path):
    case = CASES / "noise_share_ambiguous"
    shares = {piece("x0"): 30.0, piece("x1"): 30.0}
    folder = write(tmp_path, shares, 40.0, cells=case / "cells.spice")
    fails_with(folder, "x0", "xr2 and xr2b", arguments=["--schematic", str(case / "schematic.spice")])


def test_wire_across_two_nets_fails(tmp_path):
    shares = {finger("x0"): 30.0, finger("x1"): 20.0, wire("rw1"): 10.0}
    folder = write(tmp_path, shares, 40.0, cells=CASES / "noise_share_bridge" / "cells.spice")
    fails_with(folder, "rw1", "g2 and mid")


def test_missing_cells_file_fails(tmp_path):
    fails_with(write(tmp_path, {M1: 60.0}, 40.0, cells=None), "cells.spice", "not found")


def test_cells_without_core_fail(tmp_path):
    folder = write(tmp_path, {M1: 60.0}, 40.0, cells=CASES / "noise_share_no_core" / "cells.spice")
    fails_with(folder, "no .subckt reuband_core")


def test_column_of_an_instance_not_in_the_cells_fails(tmp_path):
    shares = {finger("x0"): 30.0, finger("x99"): 30.0}
    folder = write(tmp_path, shares, 40.0, cells=CASES / "noise_share_split" / "cells.spice")
    fails_with(folder, "x99")
