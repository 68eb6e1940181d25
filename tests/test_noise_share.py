import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
import noise_share  # noqa: E402
import wrdata  # noqa: E402

SCRIPT = ROOT / "python" / "noise_share.py"
SOURCE = "onoise_rsrc"
M1 = "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8"
L3 = "onoise_r.xdut.xl3.rloss"


def write(folder, shares, extra=None, drop=()):
    """noise1 plot of three points whose device powers are the given shares of the total."""
    frequency = np.array([3.428e9, 3.432e9, 3.436e9])
    total = 4e-18
    columns = {"frequency": frequency, "inoise_spectrum": np.full(3, 1e-9)}
    columns["onoise_spectrum"] = np.full(3, np.sqrt(total))
    for name, share in shares.items():
        columns[name] = np.full(3, np.sqrt(total * share / 100))
    # sub-terms repeat a device's noise and must not be counted again
    if M1 in shares:
        columns[M1 + ".id"] = columns[M1] * 0.9
    if SOURCE in shares:
        columns[SOURCE + "_thermal"] = columns[SOURCE]
    columns.update(extra or {})
    for name in drop:
        del columns[name]
    folder.mkdir(parents=True, exist_ok=True)
    wrdata.write(folder / "noise_share.txt", "frequency", frequency, columns)
    return folder


def test_known_shares(tmp_path):
    figures = noise_share.measure([str(write(tmp_path, {SOURCE: 50.0, M1: 30.0, L3: 20.0}))])
    assert figures["share_src_pct"] == pytest.approx(50.0)
    assert figures["share_core_xm1_pct"] == pytest.approx(30.0)
    assert figures["share_xl3_rloss_pct"] == pytest.approx(20.0)
    assert figures["share_sum_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("order", [(SOURCE, M1, L3), (L3, M1, SOURCE)])
def test_largest_share_first_in_either_order(tmp_path, order):
    shares = dict(zip(order, (60.0, 25.0, 15.0)))
    figures = noise_share.measure([str(write(tmp_path, shares))])
    names = [name for name in figures if name != "share_sum_pct"]
    assert names[0] == "share_" + noise_share.label(order[0]) + "_pct"
    assert figures[names[0]] == pytest.approx(60.0)


def test_small_shares_are_left_out(tmp_path):
    figures = noise_share.measure([str(write(tmp_path, {SOURCE: 80.0, M1: 19.8, L3: 0.2}))])
    assert "share_xl3_rloss_pct" not in figures
    assert figures["share_sum_pct"] == pytest.approx(100.0)


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout


@pytest.mark.parametrize("case", ["missing_total", "shares_short", "no_devices", "garbled", "no_file", "off_range"])
def test_broken_input_gives_no_figure(tmp_path, case):
    folder = tmp_path / case
    if case == "missing_total":
        write(folder, {SOURCE: 50.0, M1: 50.0}, drop=["onoise_spectrum"])
    elif case == "shares_short":
        write(folder, {SOURCE: 50.0, M1: 30.0})
    elif case == "no_devices":
        write(folder, {})
    elif case == "garbled":
        write(folder, {SOURCE: 50.0, M1: 50.0})
        path = folder / "noise_share.txt"
        lines = path.read_text().splitlines()
        lines[2] = lines[2].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case == "no_file":
        folder.mkdir()
    elif case == "off_range":
        write(folder, {SOURCE: 50.0, M1: 50.0})
        done = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--frequency", "4.488e9"],
                              capture_output=True, text=True, timeout=60)
        assert done.returncode != 0 and " = " not in done.stdout
        return
    code, stdout = run(folder)
    assert code != 0
    assert " = " not in stdout
