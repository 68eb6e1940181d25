import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def project_copy(tmp_path):
    for tool in ("make", "iverilog", "vvp", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    for folder in ("rtl", "tb", "tests/faults"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path.name}"
    path.write_text(text.replace(old, new, 1))


def logic_bench(project):
    return subprocess.run(["make", "-s", "logic-bench"], cwd=project, capture_output=True, text=True, timeout=120)


def figure(printed, name):
    found = re.findall(rf"^{name} = (\d+)$", printed, re.MULTILINE)
    assert len(found) == 1, printed
    return int(found[0])


def test_clean_design_passes_every_check(tmp_path):
    done = logic_bench(project_copy(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done.stdout, "failures") == 0
    assert figure(done.stdout, "reset_unknowns") == 0
    assert "FAIL" not in done.stdout and "UNKNOWN" not in done.stdout


def test_skipped_step_is_counted_and_the_target_still_passes(tmp_path):
    project = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", "tests/faults/logic_skip.patch"], cwd=project, check=True,
                   capture_output=True)
    done = logic_bench(project)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done.stdout, "failures") > 0
    assert "B0 lasted 16 clocks and was followed by B2" in done.stdout
    assert figure(done.stdout, "reset_unknowns") == 0


def test_counter_without_reset_gives_unknowns(tmp_path):
    project = project_copy(tmp_path)
    edit(project / "rtl/reuband_seq.sv", "    if (!clear_n)            cycle_count <= '0;\n    else if", "    if")
    done = logic_bench(project)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done.stdout, "reset_unknowns") > 0


def test_bench_that_stops_early_fails(tmp_path):
    project = project_copy(tmp_path)
    edit(project / "tb/reuband_seq_tb.sv", "    // Exit with clk stopped in PD\n", "    $finish(0);\n")
    done = logic_bench(project)
    assert done.returncode != 0
    assert "ended early" in done.stdout
    assert not re.search(r"^failures = ", done.stdout, re.MULTILINE)


def test_bench_that_hangs_fails(tmp_path):
    project = project_copy(tmp_path)
    edit(project / "tb/reuband_seq_tb.sv", "    clk_run = 1'b1;\n    check_entry", "    check_entry")
    done = logic_bench(project)
    assert done.returncode != 0
    assert "timed out" in done.stdout


def test_reset_test_that_stops_early_fails(tmp_path):
    project = project_copy(tmp_path)
    edit(project / "tb/reuband_seq_reset_tb.sv", "    finished = 1'b1;\n", "    $finish(0);\n")
    done = logic_bench(project)
    assert done.returncode != 0
    assert "reset test ended early" in done.stdout


def test_design_that_does_not_compile_fails(tmp_path):
    project = project_copy(tmp_path)
    edit(project / "rtl/reuband_seq.sv", "endmodule", "")
    done = logic_bench(project)
    assert done.returncode != 0
    assert not re.search(r"^failures = ", done.stdout, re.MULTILINE)
