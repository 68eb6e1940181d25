import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# printed lines and exit status of a stand-in for the sign-off command, and whether make passes
VERDICTS = {
    "pass": (["row s21_3432, met", "SIGNOFF PASS reuband: 27 rows"], 0, True),
    "open": (["row nf_3432, met", "SIGNOFF OPEN reuband (not signed off): 4 pending"], 0, True),
    "bare pass": (["SIGNOFF PASS"], 0, True),
    "fail": (["row nf_3432, not met", "SIGNOFF FAIL reuband (not signed off): nf_3432"], 1, False),
    "error": (["SIGNOFF ERROR: signoff/reuband.toml: unknown key"], 2, False),
    "partial": (["SIGNOFF PARTIAL reuband (not signed off): --only spec"], 0, False),
    "traceback": (["Traceback (most recent call last):", "KeyError: 'corner'"], 1, False),
    "traceback after pass": (["SIGNOFF PASS reuband: 27 rows", "Traceback (most recent call last):"], 1, False),
    "pass with exit 1": (["SIGNOFF PASS reuband: 27 rows"], 1, False),
    "pass not last": (["SIGNOFF PASS reuband: 27 rows", "done"], 0, False),
    "no output": ([], 0, False),
    "verdict inside a line": (["last: SIGNOFF PASS reuband"], 0, False),
    "longer word": (["SIGNOFF PASSED"], 0, False),
}


@pytest.mark.parametrize("name", list(VERDICTS))
def test_signoff_target_accepts_only_pass_or_open(tmp_path, name):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    lines, status, passes = VERDICTS[name]
    printed = tmp_path / "printed.txt"
    printed.write_text("".join(line + "\n" for line in lines))
    stand_in = tmp_path / "stand_in"
    stand_in.write_text(f"#!/bin/sh\ncat '{printed}'\nexit {status}\n")
    stand_in.chmod(0o755)

    # The set-up and logic targets are marked as made, so only the sign-off recipe runs.
    done = subprocess.run(["make", "-f", str(ROOT / "Makefile"), "-o", "build/.setup", "-o", "build/rtl/reuband_seq.vvp",
                           "signoff", f"SIGNOFF={stand_in}"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert (done.returncode == 0) == passes, done.stdout + done.stderr
    assert (tmp_path / "build" / "signoff_reuband.txt").read_text().splitlines() == lines



@pytest.mark.parametrize("failing", ["reuband", "reuband_core"])
def test_signoff_target_fails_when_either_configuration_fails(tmp_path, failing):
    """Both configurations run at once, so a failure in one must fail make after both have ended."""
    stand_in = tmp_path / "stand_in"
    stand_in.write_text("#!/bin/sh\n"
                        "name=$(basename \"$2\" .toml)\n"
                        f"if [ \"$name\" = {failing} ]; then echo \"SIGNOFF FAIL $name\"; exit 1; fi\n"
                        "echo \"SIGNOFF PASS $name\"\n")
    stand_in.chmod(0o755)
    done = subprocess.run(["make", "-f", str(ROOT / "Makefile"), "-o", "build/.setup", "-o", "build/rtl/reuband_seq.vvp",
                           "signoff", f"SIGNOFF={stand_in}"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0, done.stdout + done.stderr
    for name in ("reuband", "reuband_core"):
        verdict = "FAIL" if name == failing else "PASS"
        assert f"SIGNOFF {verdict} {name}" in done.stdout
        assert (tmp_path / "build" / f"signoff_{name}.txt").read_text() == f"SIGNOFF {verdict} {name}\n"



CHECK_CASES = {
    "both pass": (0, 0, True, True),
    "pytest fails": (1, 0, True, False),
    "sign-off fails": (0, 1, True, False),
    "no pending list": (0, 0, False, False),
}


@pytest.mark.parametrize("name", list(CHECK_CASES))
def test_check_needs_pytest_signoff_and_pending(tmp_path, name):
    """make check runs pytest beside the sign-off and fails if either fails or the pending list is missing."""
    pytest_status, signoff_status, has_pending, passes = CHECK_CASES[name]
    python = tmp_path / "python_stand_in"
    python.write_text(f"#!/bin/sh\necho \"pytest stand-in: $*\"\nexit {pytest_status}\n")
    python.chmod(0o755)
    signoff = tmp_path / "signoff_stand_in"
    verdict = "PASS" if signoff_status == 0 else "FAIL"
    signoff.write_text(f"#!/bin/sh\necho \"SIGNOFF {verdict} $(basename $2 .toml)\"\nexit {signoff_status}\n")
    signoff.chmod(0o755)
    if has_pending:
        (tmp_path / "signoff").mkdir()
        (tmp_path / "signoff" / "pending").write_text("reuband:spec:nf_3432  planted row\n")
    done = subprocess.run(["make", "-f", str(ROOT / "Makefile"), "-o", "build/.setup", "-o", "build/rtl/reuband_seq.vvp",
                           "-o", "layout", "check", f"SIGNOFF={signoff}", f"PYTHON={python}"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert (done.returncode == 0) == passes, done.stdout + done.stderr
    assert "pytest stand-in: -m pytest -q tests" in done.stdout
    assert f"SIGNOFF {verdict} reuband\n" in done.stdout
    assert f"SIGNOFF {verdict} reuband_core\n" in done.stdout
    if has_pending:
        assert "reuband:spec:nf_3432  planted row" in done.stdout


# MAIN JOB AND WHOLE MACRO
def recipe(target, *variables):
    """The commands that make would run for target, with the set-up and layout taken as made."""
    # Under make check this make is a sub-make, which would print its directory and share
    # the outer make's flags.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    done = subprocess.run(["make", "-n", "--no-print-directory", "-o", "build/.setup", "-o",
                           "build/rtl/reuband_seq.vvp", "-o", "layout", target, *variables],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout.splitlines()


def test_sim_runs_sparam_and_noise():
    assert recipe("sim") == [
        "signoff sim signoff/reuband.toml sparam noise --corner tt --samples 0 -j 4 --out build/sim || [ $? -eq 1 ]",
        "python3 python/sparam.py build/sim/spec/sparam/tt --plot build/sim/sparam_tt.png > /dev/null",
        'echo "S-parameter plot: build/sim/sparam_tt.png"',
        "python3 python/summary.py signoff/reuband.toml build/sim sparam noise",
    ]


def test_whole_runs_at_the_given_corner():
    assert recipe("whole", "CORNER=ss_hot") == [
        "signoff sim signoff/reuband.toml whole --corner ss_hot --samples 0 --out build/whole || [ $? -eq 1 ]",
        "python3 python/summary.py signoff/reuband.toml build/whole whole",
    ]


@pytest.mark.parametrize("target", ["sim", "whole"])
@pytest.mark.parametrize("status", [0, 1, 2])
def test_run_that_leaves_no_folder_fails(tmp_path, target, status):
    """A stand-in for signoff that runs nothing. Status 1 (a row missed) goes on to the table,
    which finds no run; any other failing status stops the target before it."""
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    for name in ("python", "signoff"):
        (tmp_path / name).symlink_to(ROOT / name)
    stand_in = tmp_path / "stand_in"
    stand_in.write_text(f"#!/bin/sh\necho 'row nf_3432, missed'\nexit {status}\n")
    stand_in.chmod(0o755)
    done = subprocess.run(["make", "-f", str(ROOT / "Makefile"), "-o", "build/.setup", "-o", "build/rtl/reuband_seq.vvp",
                           "-o", "layout", target, f"SIGNOFF={stand_in}"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode != 0, done.stdout + done.stderr
    reached_table = "summary.py" in done.stdout or "sparam.py" in done.stdout
    assert reached_table == (status in (0, 1)), done.stdout + done.stderr
