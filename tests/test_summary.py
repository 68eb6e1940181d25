import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
import summary  # noqa: E402

CASE = ROOT / "tests" / "cases" / "summary_run"
LIMITS = CASE / "limits.toml"
BENCHES = ["whole", "sparam", "noise"]

# figures of the committed run, as the table prints them
EXPECTED = [
    ("whole", "tt", "gain_3432_db", "11.509"),
    ("whole", "tt", "gain_3960_db", "14.133"),
    ("whole", "tt", "gain_4488_db", "15.91"),
    ("whole", "tt", "gain_min_db", "11.509"),
    ("sparam", "tt", "s21_3432_db", "11.646"),
    ("sparam", "tt", "s21_3960_db", "14.399"),
    ("sparam", "tt", "s21_4488_db", "16.174"),
    ("sparam", "tt", "s11_band0_db", "-9.1145"),
    ("sparam", "tt", "s11_band1_db", "-9.1866"),
    ("sparam", "tt", "s11_band2_db", "-10.055"),
    ("sparam", "tt", "s22_3432_db", "-7.7773"),
    ("sparam", "tt", "s22_3960_db", "-7.0322"),
    ("sparam", "tt", "s22_4488_db", "-5.4726"),
    ("sparam", "tt", "k_min", "10.817"),
    ("sparam", "tt", "delta_max", "0.81577"),
    ("noise", "tt vdd=1.62", "nf_3432_db", "5.5253"),
    ("noise", "tt vdd=1.62", "nf_3960_db", "5.4184"),
    ("noise", "tt vdd=1.62", "nf_4488_db", "5.7267"),
    ("noise", "tt vdd=1.8", "nf_3432_db", "5.2601"),
    ("noise", "tt vdd=1.8", "nf_3960_db", "5.1563"),
    ("noise", "tt vdd=1.8", "nf_4488_db", "5.4455"),
    ("noise", "tt vdd=1.98", "nf_3432_db", "5.0554"),
    ("noise", "tt vdd=1.98", "nf_3960_db", "4.9499"),
    ("noise", "tt vdd=1.98", "nf_4488_db", "5.2205"),
]


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASE / "run", copy)
    return copy


def rows(text, benches=BENCHES, rename=None):
    expected = [f"| {bench} | {rename or corner} | {name} | {value} |"
                for bench, corner, name, value in EXPECTED if bench in benches]
    return text.splitlines()[2:], expected


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new))


def fails(run, capsys, says, benches=BENCHES):
    assert summary.main([str(LIMITS), str(run), *benches]) == 1
    error = capsys.readouterr().err
    assert error.startswith("summary.py: error: ") and says in error, error


# KNOWN ANSWERS
def test_committed_run(capsys):
    assert summary.main([str(LIMITS), str(CASE / "run"), *BENCHES]) == 0
    text = capsys.readouterr().out
    assert text.splitlines()[:2] == ["| Bench | Corner | Figure | Value |", "|---|---|---|---|"]
    printed, expected = rows(text)
    assert printed == expected


def test_swapped_figures_show(run):
    post = run / "spec" / "sparam" / "tt" / "post.log"
    edit(post, "s22_3432_db = ", "s22_swap_db = ")
    edit(post, "s22_3960_db = ", "s22_3432_db = ")
    edit(post, "s22_swap_db = ", "s22_3960_db = ")
    printed, expected = rows(summary.table(LIMITS, run, BENCHES))
    assert printed != expected
    assert "| sparam | tt | s22_3432_db | -7.0322 |" in printed
    assert "| sparam | tt | s22_3960_db | -7.7773 |" in printed


def test_corner_with_conditions(run):
    """A row's point 'tt vdd=1.62' runs in the folder tt_vdd_1.62, and the table names the point."""
    benches = ["whole", "sparam"]
    for bench in benches:
        (run / "spec" / bench / "tt").rename(run / "spec" / bench / "tt_vdd_1.62")
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",tt,", ",tt vdd=1.62,"))
    printed, expected = rows(summary.table(LIMITS, run, benches), benches, "tt vdd=1.62")
    assert printed == expected


def test_noise_at_three_supplies(run):
    printed, expected = rows(summary.table(LIMITS, run, ["noise"]), ["noise"])
    assert printed == expected
    assert len(printed) == 9 and not any("nf_max_db" in line for line in printed)


def test_run_with_no_value_fails(run, capsys):
    """signoff voided the run at 1.98 V, so values.csv holds none of its rows."""
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True) if "vdd=1.98" not in line))
    fails(run, capsys, "tt_vdd_1.98: no row has a value from this run")


def test_unlisted_bench_shows_every_figure(run):
    folder = run / "spec" / "power" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("No. of Data Rows : 2201\n")
    (folder / "post.log.cmd").write_text("cd /work/main && bash -e -o pipefail -c 'python3 python/power.py'\n")
    (folder / "post.log").write_text("supply_mw = 17.5\npd_ua = -3e-3\n")
    printed = summary.table(LIMITS, run, ["power"]).splitlines()[2:]
    assert printed == ["| power | tt | supply_mw | 17.5 |", "| power | tt | pd_ua | -0.003 |"]


# BROKEN RUNS
def test_missing_run_folder(tmp_path, capsys):
    fails(tmp_path / "none", capsys, "no spec/")


def test_missing_bench_folder(run, capsys):
    shutil.rmtree(run / "spec" / "whole")
    fails(run, capsys, "bench whole did not run")


def test_bench_folder_without_runs(run, capsys):
    shutil.rmtree(run / "spec" / "whole" / "tt")
    fails(run, capsys, "no run folder")


@pytest.mark.parametrize("name, says", [
    ("spec/values.csv", "values.csv: missing"),
    ("spec/sparam/tt/run.log", "missing run.log"),
    ("spec/whole/tt/post.log", "missing post.log"),
    ("spec/noise/tt_vdd_1.8/post.log", "missing post.log"),
])
def test_missing_file(run, capsys, name, says):
    (run / name).unlink()
    fails(run, capsys, says)


def test_failed_run_prints_no_figure(run, capsys):
    """ngspice stopped, so signoff started no post script."""
    for name in ("post.log", "post.log.cmd"):
        (run / "spec" / "whole" / "tt" / name).unlink()
    fails(run, capsys, "printed no gain_min_db")


def test_missing_figure(run, capsys):
    edit(run / "spec" / "sparam" / "tt" / "post.log", "s22_3960_db = -7.0322131\n", "")
    fails(run, capsys, "printed no s22_3960_db")


@pytest.mark.parametrize("line", ["s22_3960_db = -7.O322131", "s22_3960_db = nan", "s22_3960_db = ", "s22_3960_db = 1e999"])
def test_garbled_figure(run, capsys, line):
    edit(run / "spec" / "sparam" / "tt" / "post.log", "s22_3960_db = -7.0322131", line)
    fails(run, capsys, "s22_3960_db")


def test_figure_printed_twice(run, capsys):
    edit(run / "spec" / "whole" / "tt" / "post.log", "gain_min_db = 11.509225\n", "gain_min_db = 11.509225\ngain_min_db = 12.0\n")
    fails(run, capsys, "printed gain_min_db 2 times")


@pytest.mark.parametrize("old, new, says", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "header"),
    ("s21_3960,tt,14.398827,", "s21_3960,tt,14.39882x,", "garbled value"),
    ("k_min,tt,10.817335,,schematic", "k_min,tt,10.817335,schematic", "fields"),
    ("delta_max,tt,", "delta_min,tt,", "no row delta_min"),
    ("whole_tt,tt,", "whole_tt,ss_hot,", "spec/whole/ss_hot: missing"),
])
def test_garbled_values_file(run, capsys, old, new, says):
    edit(run / "spec" / "values.csv", old, new)
    fails(run, capsys, says)


def test_values_file_without_rows(run, capsys):
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    fails(run, capsys, "no row")


@pytest.mark.parametrize("old, new", [
    ("s21_3432_db = 11.645686", "s21_3432_db = 23.291372"),
    ("k_min = 10.817335", "k_min = 0.81577336"),
])
def test_log_disagrees_with_values_file(run, capsys, old, new):
    edit(run / "spec" / "sparam" / "tt" / "post.log", old, new)
    fails(run, capsys, "spec/sparam/tt printed")
