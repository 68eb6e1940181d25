import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
import net_resistance  # noqa: E402
import wrdata  # noqa: E402

SCRIPT = ROOT / "python" / "net_resistance.py"
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "spice" / "reuband_core.spice"
NETS = ["g1", "g2", "g5", "rfin", "tank", "mid", "l4", "vss"]


def measure(case, *nets):
    return net_resistance.measure(["--netlist", str(CASES / case), *nets])


def run(*arguments, env=None):
    environment = dict(os.environ if env is None else env, PYTHONDONTWRITEBYTECODE="1", OPENBLAS_NUM_THREADS="1")
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=environment)
    return done.returncode, done.stdout, done.stderr


# KNOWN ANSWERS

def test_ladder_from_c1_to_the_gates_of_m2():
    # 1 + 2 || (1 + 2 || (1 + 2)), and the stub carries no current
    figures = measure("net_resistance_ladder/cells.spice", "g2")
    assert figures == {"r_g2_ohm": pytest.approx(43 / 21)}


def test_two_parallel_paths_from_the_port():
    figures = measure("net_resistance_parallel/cells.spice", "mid")
    assert figures == {"r_mid_ohm": pytest.approx(4.0)}


def test_port_to_a_source_through_one_wire():
    figures = measure("net_resistance_no_driver/cells.spice", "rfin")
    assert figures == {"r_rfin_ohm": pytest.approx(2.5)}


def test_schematic_core_has_no_wire_resistance():
    figures = net_resistance.measure(["--netlist", str(SCHEMATIC)])
    assert figures == {f"r_{net}_ohm": 0.0 for net in NETS}


def test_every_net_by_default_from_the_run_folder(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC.read_text())
    code, stdout, stderr = run(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert code == 0, stderr
    assert stdout.splitlines() == [f"r_{net}_ohm = 0" for net in NETS]


@pytest.mark.parametrize("value, ohm", [("2.5", 2.5), ("2500m", 2.5), ("0.0025k", 2.5), ("1e-3meg", 1000.0)])
def test_values_with_scale_suffixes(tmp_path, value, ohm):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "net_resistance_no_driver" / "cells.spice").read_text().replace(" 2.5\n", f" {value}\n"))
    assert net_resistance.measure(["--netlist", str(path), "rfin"]) == {"r_rfin_ohm": pytest.approx(ohm)}


# BROKEN INPUTS

@pytest.mark.parametrize("case, net, words", [
    ("net_resistance_no_driver/cells.spice", "g2", ["xc1", "0 instances"]),
    ("net_resistance_no_driver/cells.spice", "tank", ["port node tank"]),
    ("net_resistance_ladder/cells.spice", "g3", ["not a port"]),
    ("net_resistance_open/cells.spice", "g2", ["no wire path", "g2__gate2"]),
    ("net_resistance_open/cells.spice", "g5", ["no wire resistors", "g5__c6", "g5__gate1"]),
    ("net_resistance_garbled/not_a_number.spice", "g2", ["rw1", "'1.2.3'"]),
    ("net_resistance_garbled/word.spice", "g2", ["rw1", "'abc'"]),
    ("net_resistance_garbled/negative.spice", "g2", ["rw1", "not a positive"]),
    ("net_resistance_garbled/zero.spice", "g2", ["rw1", "not a positive"]),
    ("noise_share_unmatched/cells.spice", "g2", ["x2", "matches no device"]),
    ("noise_share_no_core/cells.spice", "mid", ["no .subckt reuband_core"]),
    ("net_resistance_ladder/missing.spice", "mid", ["not found"]),
])
def test_broken_input_gives_no_figure(case, net, words):
    code, stdout, stderr = run("--netlist", str(CASES / case), net)
    assert code != 0
    assert " = " not in stdout
    assert "error" in stderr
    for word in words:
        assert word in stderr, stderr


def test_no_netlist_and_no_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    code, stdout, stderr = run(env=environment)
    assert code != 0 and " = " not in stdout
    assert "SIGNOFF_DIR" in stderr


def test_wire_across_two_nets_fails():
    with pytest.raises(wrdata.InputError, match="rw7 joins the nets g2 and mid"):
        measure("net_resistance_bridge/cells.spice", "g2")
