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
import grounded_k  # noqa: E402
import wrdata  # noqa: E402
from model_bench import BenchError  # noqa: E402

SCRIPT = ROOT / "python" / "grounded_k.py"
CASES = ROOT / "tests" / "cases"
STEMS = ["sp_band0", "sp_band1", "sp_band2", "sp_pd"]
GRID = np.linspace(0.1e9, 10e9, 100)  # 100 MHz steps
FIGURE = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


def db(value):
    return 20 * math.log10(abs(value))


# REWRITE

def test_only_ground_and_midpoint_pieces_of_the_core_are_set():
    path = CASES / "grounded_mixed" / "cells.spice"
    before = path.read_text()
    after, counts = grounded_k.ground(before, path)
    assert counts == {"vss": 4, "mid": 2}

    # Rv3 is continued on a second line and comes back as one
    expected = before
    for old, new in [("Rv0 vss vss__label6xn1 0.78", "Rv0 vss vss__label6xn1 1m"),
                     ("Rv1 vss__label6xn1 vss__label6xt57 12.5", "Rv1 vss__label6xn1 vss__label6xt57 1m"),
                     ("Rv2 VSS__label6xt20 vss__label6xn1 185 $ contact",
                      "Rv2 VSS__label6xt20 vss__label6xn1 1m $ contact"),
                     ("Rv3 vss__label6xt21\n+ vss__label6xn1 3.25", "Rv3 vss__label6xt21 vss__label6xn1 1m"),
                     ("Rm0 mid mid__label5xn2298 1.7956", "Rm0 mid mid__label5xn2298 1m"),
                     ("Rm1   mid__label5xn2298   mid__label5xt32   120.626",
                      "Rm1   mid__label5xn2298   mid__label5xt32   1m")]:
        assert before.count(old) == 1
        expected = expected.replace(old, new)
    assert after == expected


def test_lines_other_than_the_pieces_are_kept_byte_for_byte():
    path = CASES / "grounded_mixed" / "cells.spice"
    after, _ = grounded_k.ground(path.read_text(), path)
    kept = ["Rb0 vss vss__label1xt0 0.5", "Rb1 mid mid__label1xt0 0.5",  # before the core
            "Rx0 vss mid__label5xt32 4.5", "Rx1 vss__label6xt57 g2__a_1t5 2.5",  # ground to another net
            "Rx2 vssx vss 1.5", "Rx3 vss__label6xt20 vssx__a 1.5",  # vssx is not vss
            "Rx4 midpoint midpoint__a 0.25", "Rx5 mid midpoint 0.25",  # nor is midpoint mid
            "Rx6 g2__a_1t5 g2 7.87",
            "X1 vss__label6xt20 g5 vss__label6xt21 sky130_fd_pr__res_high_po_0p35 l=2",  # a drawn resistor
            "Cw0 vss__label6xn1 vss__label6xt57 1e-15",
            "Rloss mid n {2*3.14159265*4e9*l/10}", "Rtest mid mid__a 5"]  # after the core
    lines = after.splitlines()
    for line in kept:
        assert line in lines
    assert " 1m" not in "\n".join(line for line in lines if not line.startswith(("Rv", "Rm")))


def test_crlf_endings_are_kept():
    path = CASES / "grounded_mixed" / "cells.spice"
    after, counts = grounded_k.ground(path.read_text().replace("\n", "\r\n"), path)
    assert counts == {"vss": 4, "mid": 2}
    assert "Rv0 vss vss__label6xn1 1m\r\n" in after
    assert "Rx2 vssx vss 1.5\r\n" in after


@pytest.mark.parametrize("case, message", [
    ("grounded_no_core", "no .subckt reuband_core"),
    ("grounded_no_pieces", "no resistor between two pieces of vss"),
    ("grounded_vss_only", "no resistor between two pieces of mid"),
    ("grounded_short", "line 5: resistor Rw2 does not read"),
    ("grounded_value", "line 5: resistor Rw2 does not read"),
])
def test_netlists_that_cannot_be_grounded_fail(case, message):
    path = CASES / case / "cells.spice"
    with pytest.raises(BenchError, match=re.escape(message)):
        grounded_k.ground(path.read_text(), path)


def test_unterminated_and_repeated_core_fail():
    text = (CASES / "grounded_vss_only" / "cells.spice").read_text()
    with pytest.raises(BenchError, match="has no .ends"):
        grounded_k.ground(text.replace(".ends reuband_core", ""))
    with pytest.raises(BenchError, match="defined 2 times"):
        grounded_k.ground(text + text)


# DECK

def test_deck_leaves_out_the_blocks_that_the_netlist_holds(tmp_path):
    deck = grounded_k.build_deck("/corner/header.spice", tmp_path / "grounded.spice",
                                 {"reuband_core", "reuband_ind"})
    lines = deck.splitlines()
    assert lines[:3] == [grounded_k.TITLE, ".include /corner/header.spice", f".include {tmp_path / 'grounded.spice'}"]
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert includes[2:] == [f".include {ROOT / 'spice' / 'reuband.spice'}",
                            f".include {ROOT / 'spice' / 'reuband_bias.spice'}",
                            f".include {ROOT / 'spice' / 'reuband_det.spice'}"]

    # the stimulus is the S-parameter bench's own
    template = (ROOT / "benches" / "sparam.sp").read_text().splitlines()
    body = [line for line in template[1:] if not line.lower().startswith(".include")]
    assert [line for line in lines[3:] if not line.lower().startswith((".include", "* left out"))] == body


def test_deck_refuses_an_include_that_repeats_part_of_the_netlist(tmp_path):
    blocks = tmp_path / "blocks.spice"
    blocks.write_text(".subckt reuband_bias a vss\n.ends\n.subckt reuband_damp a vss\n.ends\n")
    template = tmp_path / "deck.sp"
    template.write_text(f"title\n.include {blocks}\n.end\n")
    with pytest.raises(BenchError, match="defines reuband_bias as the netlist does, and also reuband_damp"):
        grounded_k.build_deck("h", "n", {"reuband_core", "reuband_bias"}, template)


# FIGURES

def constant(s11, s21, s12, s22):
    return {"s11": s11, "s21": s21, "s12": s12, "s22": s22}


def write_states(folder, states, dips):
    """Each state's S-parameters, constant but for one sweep point where S11 = S22 is raised."""
    folder.mkdir(parents=True, exist_ok=True)
    for stem in STEMS:
        entries = {name: np.full(len(GRID), value, dtype=complex) for name, value in states[stem].items()}
        if stem in dips:
            frequency, match = dips[stem]
            point = int(np.argmin(np.abs(GRID - frequency)))
            entries["s11"][point] = entries["s22"][point] = match
        wrdata.write(folder / f"{stem}.txt", "frequency", GRID,
                     {"s_1_1": entries["s11"], "s_2_1": entries["s21"],
                      "s_1_2": entries["s12"], "s_2_2": entries["s22"]})
    return folder


# K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|), D = S11 S22 - S12 S21
STATES = {
    "sp_band0": constant(0, 2, 0.25, 0),        # D = -0.5, K = 1.25
    "sp_band1": constant(0.9, 0.05, 0.05, 0.9),  # D = 0.8075, K = 6.41125
    "sp_band2": constant(0.2, 0.5, 0.5, 0.2),   # D = -0.21, K = 1.9282
    "sp_pd": constant(0, 2, 0.25, 0),
}
BAND0_DIP = (4.0e9, 0.5)   # D = -0.25, K = 0.5625
PD_DIP = (7.0e9, 0.6)      # D = -0.14, K = 0.2996


def test_least_k_in_the_first_state(tmp_path):
    figures = grounded_k.measure(write_states(tmp_path, STATES, {"sp_band0": BAND0_DIP}))
    assert figures["k_min_grounded"] == pytest.approx(0.5625, rel=1e-6)
    assert figures["k_min_grounded_ghz"] == pytest.approx(4.0, rel=1e-6)
    assert figures["s22_at_k_min_grounded_db"] == pytest.approx(db(0.5), abs=1e-6)
    assert figures["delta_max_grounded"] == pytest.approx(0.8075, rel=1e-6)
    assert figures["k_min_grounded_band0"] == pytest.approx(0.5625, rel=1e-6)
    assert figures["k_min_grounded_band1"] == pytest.approx(6.41125, rel=1e-6)
    assert figures["k_min_grounded_band2"] == pytest.approx(1.9282, rel=1e-6)
    assert figures["k_min_grounded_pd"] == pytest.approx(1.25, rel=1e-6)
    assert figures["delta_max_grounded_band2"] == pytest.approx(0.21, rel=1e-6)


def test_least_k_in_the_last_state(tmp_path):
    figures = grounded_k.measure(write_states(tmp_path, STATES, {"sp_band0": BAND0_DIP, "sp_pd": PD_DIP}))
    assert figures["k_min_grounded"] == pytest.approx(0.2996, rel=1e-6)
    assert figures["k_min_grounded_ghz"] == pytest.approx(7.0, rel=1e-6)
    assert figures["s22_at_k_min_grounded_db"] == pytest.approx(db(0.6), abs=1e-6)
    assert figures["k_min_grounded_band0"] == pytest.approx(0.5625, rel=1e-6)


def test_missing_state_fails(tmp_path):
    folder = write_states(tmp_path, STATES, {})
    (folder / "sp_pd.txt").unlink()
    with pytest.raises(wrdata.InputError, match="sp_pd.txt"):
        grounded_k.measure(folder)


# WHOLE BENCH, WITH A STAND-IN FOR NGSPICE

def stand_in(tmp_path, script):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    path = bin_folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return bin_folder


def run_bench(tmp_path, script, netlist=CASES / "grounded_mixed" / "cells.spice"):
    data = write_states(tmp_path / "data", STATES, {"sp_band0": BAND0_DIP})
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    environment = dict(os.environ, PATH=f"{stand_in(tmp_path, script.replace('DATA', str(data)))}:{os.environ['PATH']}",
                       SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
                       SPICE_USERINIT_DIR=str(tmp_path), PYTHONDONTWRITEBYTECODE="1", OPENBLAS_NUM_THREADS="1")
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray output line {line!r}"
        figures[match[1]] = float(match[2])
    return done, figures, folder


def test_bench_runs_the_grounded_copy(tmp_path):
    done, figures, folder = run_bench(tmp_path, "cp DATA/*.txt .\necho \"deck $*\"\n")
    assert done.returncode == 0, done.stderr
    assert figures["grounded_vss_resistors"] == 4
    assert figures["grounded_mid_resistors"] == 2
    assert figures["k_min_grounded"] == pytest.approx(0.5625, rel=1e-6)
    assert figures["k_min_grounded_ghz"] == pytest.approx(4.0, rel=1e-6)
    assert "deck -b grounded.sp" in (folder / "grounded.log").read_text()
    deck = (folder / "grounded.sp").read_text()
    assert f".include {folder / 'grounded.spice'}\n" in deck
    assert f".include {tmp_path / 'header.spice'}\n" in deck
    assert "Rm0 mid mid__label5xn2298 1m" in (folder / "grounded.spice").read_text()


@pytest.mark.parametrize("script", [
    "cp DATA/*.txt .\nexit 1\n",                           # ngspice's exit
    "cp DATA/*.txt .\necho 'Error: unknown subckt: reuband'\n",  # an error in its log
    "cp DATA/sp_band*.txt .\n",                            # power-down not written
])
def test_bench_fails_when_ngspice_does(tmp_path, script):
    done, figures, _ = run_bench(tmp_path, script)
    assert done.returncode != 0
    assert figures == {}
    assert "grounded_k:" in done.stderr


def test_bench_fails_on_a_netlist_without_pieces(tmp_path):
    done, figures, folder = run_bench(tmp_path, "cp DATA/*.txt .\n", CASES / "grounded_no_pieces" / "cells.spice")
    assert done.returncode != 0
    assert figures == {}
    assert "no resistor between two pieces of vss" in done.stderr
    assert not (folder / "grounded.sp").exists()


def test_bench_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode != 0
    assert done.stdout == ""
