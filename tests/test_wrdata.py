import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))
import wrdata  # noqa: E402

SPARAM = {name: wrdata.COMPLEX for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")}
NGSPICE_SAMPLE = """\
 frequency       s_1_1           s_1_1           s_2_1           s_2_1           s_1_2           s_1_2           s_2_2           s_2_2
 1.00000000e+09 -4.98960499e-02  0.00000000e+00  5.19750520e-01  0.00000000e+00  5.19750520e-01  0.00000000e+00 -2.47401247e-01  0.00000000e+00
 2.00000000e+09 -4.98960499e-02  1.00000000e-01  5.19750520e-01 -2.00000000e-01  5.19750520e-01  0.00000000e+00 -2.47401247e-01  3.00000000e-01
"""


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# PARSING

def test_complex_pairs_from_ngspice_layout(tmp_path):
    table = wrdata.read(write(tmp_path, NGSPICE_SAMPLE), "frequency", SPARAM)
    assert table.scale == pytest.approx([1e9, 2e9])
    assert table["s_1_1"][1] == pytest.approx(-4.98960499e-02 + 0.1j)
    assert table["s_2_1"][1] == pytest.approx(5.19750520e-01 - 0.2j)
    assert table["s_2_2"][1] == pytest.approx(-2.47401247e-01 + 0.3j)
    assert table.names == ["s_1_1", "s_2_1", "s_1_2", "s_2_2"]


def test_real_columns_and_any_names(tmp_path):
    text = " time v(in) v(out)\n 0 1 2\n 1e-9 3 -4\n"
    table = wrdata.read(write(tmp_path, text), "time")
    assert table.names == ["v(in)", "v(out)"]
    assert table["v(out)"] == pytest.approx([2, -4])


def test_writer_round_trip(tmp_path):
    rng = np.random.default_rng(7)
    frequency = np.sort(rng.uniform(1e8, 1e10, 20))
    s11 = rng.normal(size=20) + 1j * rng.normal(size=20)
    magnitude = rng.uniform(1e-9, 1e-8, 20)
    path = tmp_path / "round.txt"
    wrdata.write(path, "frequency", frequency, {"s_1_1": s11, "inoise_spectrum": magnitude})
    table = wrdata.read(path, "frequency", {"s_1_1": wrdata.COMPLEX, "inoise_spectrum": wrdata.REAL})
    assert table.scale == pytest.approx(frequency, rel=1e-8)
    assert table["s_1_1"] == pytest.approx(s11, rel=1e-7)
    assert table["inoise_spectrum"] == pytest.approx(magnitude, rel=1e-8)


def test_repeated_time_allowed_repeated_frequency_refused(tmp_path):
    time = write(tmp_path, " time i_m1\n 0 1\n 1e-9 2\n 1e-9 2\n 2e-9 3\n", "time.txt")
    assert len(wrdata.read(time, "time", increasing=False).scale) == 4
    with pytest.raises(wrdata.InputError, match="does not rise"):
        wrdata.read(time, "time")
    frequency = write(tmp_path, " frequency x\n 1 1\n 1 2\n", "frequency.txt")
    with pytest.raises(wrdata.InputError, match="does not rise"):
        wrdata.read(frequency, "frequency")


def test_blank_trailing_lines_accepted(tmp_path):
    table = wrdata.read(write(tmp_path, " time a\n 0 1\n 1 2\n\n\n"), "time")
    assert table["a"] == pytest.approx([1, 2])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("  \n\n", "empty"),
    (" time a\n 0 1\n 1 2", "truncated"),
    (" 0 1\n 1 2\n", "not a header"),
    (" tim a\n 0 1\n 1 2\n", "expected time"),
    (" time\n 0\n 1\n", "no vector"),
    (" time a\n 0 1\n", "at least 2"),
    (" time a\n 0 1\n 1\n", "line 3 has 1 fields"),
    (" time a\n 0 1\n 1 2 3\n", "line 3 has 3 fields"),
    (" time a\n 0 1\n 1 x2\n", "'x2'"),
    (" time a\n 0 1\n 1 1.0e-0x\n", "not a number"),
    (" time a\n 0 1\n 1 nan\n", "line 3 holds a value that is not finite"),
    (" time a\n 0 -inf\n 1 2\n", "line 2 holds a value that is not finite"),
    (" time a a\n 0 1 0\n 1 2 0\n", "complex"),
    (" time a a a\n 0 1 0 0\n 1 2 0 0\n", "repeated 3 times"),
    (" time a b a\n 0 1 0 0\n 1 2 0 0\n", "appears twice"),
    (" time a\n 2 1\n 1 2\n", "does not rise"),
])
def test_malformed_files_refused(tmp_path, text, message):
    with pytest.raises(wrdata.InputError, match=message):
        wrdata.read(write(tmp_path, text), "time")


def test_missing_file_refused(tmp_path):
    with pytest.raises(wrdata.InputError, match="not found"):
        wrdata.read(tmp_path / "absent.txt", "time")


def test_binary_file_refused(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(b" time a\n 0 \xff\n")
    with pytest.raises(wrdata.InputError, match="not a text file"):
        wrdata.read(path, "time")


@pytest.mark.parametrize("header, message", [
    ("frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2", "s_2_2 is real"),
    ("frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2", "missing column s_2_2"),
    ("frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2 s_3_1", "unexpected column s_3_1"),
])
def test_column_contract(tmp_path, header, message):
    width = len(header.split())
    row = " ".join(["1e9"] + ["0.5"] * (width - 1))
    row2 = " ".join(["2e9"] + ["0.5"] * (width - 1))
    path = write(tmp_path, f" {header}\n {row}\n {row2}\n")
    with pytest.raises(wrdata.InputError, match=message):
        wrdata.read(path, "frequency", SPARAM)


def test_span_check(tmp_path):
    table = wrdata.read(write(tmp_path, " frequency a\n 1.00000000e+08 1\n 9.99999999e+09 2\n"), "frequency")
    table.require_span(0.1e9, 10e9)
    with pytest.raises(wrdata.InputError, match="does not cover"):
        table.require_span(0.09e9, 10e9)
    with pytest.raises(wrdata.InputError, match="does not cover"):
        table.require_span(0.1e9, 10.1e9)


# NGSPICE OUTPUT

def test_reads_real_ngspice_output(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("""wrdata layout
V1 in 0 dc 0 ac 1 portnum 1 z0 50
R1 in out 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
Vt a 0 sin(0 1 1e9)
Rt a 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 5 1e9 5e9
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
tran 10p 2n
wrdata tr.txt v(a) i(vt)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, timeout=60, check=True)

    sp = wrdata.read(tmp_path / "sp.txt", "frequency", SPARAM)
    assert sp.scale == pytest.approx([1e9, 2e9, 3e9, 4e9, 5e9])
    assert sp["s_1_1"] == pytest.approx(np.full(5, 1 / 3))
    assert sp["s_2_1"] == pytest.approx(np.full(5, 2 / 3))

    tran = wrdata.read(tmp_path / "tr.txt", "time", increasing=False)
    assert tran.names == ["v(a)", "i(vt)"]
    assert tran["i(vt)"] == pytest.approx(-tran["v(a)"] / 1e3, abs=1e-9)


# WINDOW AVERAGE

def ramp_table(time):
    time = np.asarray(time, dtype=float)
    return wrdata.Table("ramp.txt", "time", time, {"v": 2.0 * time + 1.0})


def test_average_of_a_ramp_on_an_uneven_grid():
    time = np.sort(np.random.default_rng(11).uniform(0, 10, 200))
    table = ramp_table(np.concatenate(([0.0], time, [10.0])))
    # The window's ends fall between samples, so both are interpolated.
    assert table.average("v", 2.5, 7.5) == pytest.approx(2.0 * 5.0 + 1.0, rel=1e-12)
    assert table.average("v", 0.0, 10.0) == pytest.approx(11.0, rel=1e-12)


def test_average_of_values_on_the_scale():
    time = np.linspace(0, 1, 101)
    table = ramp_table(time)
    assert table.average(np.where(time < 0.5, 1.0, 3.0), 0.6, 0.9) == pytest.approx(3.0)
    assert table.average(np.where(time < 0.5, 1.0, 3.0), 0.1, 0.4) == pytest.approx(1.0)


def test_average_accepts_a_stop_in_the_last_printed_digit():
    table = ramp_table(np.linspace(0, 2.19999999e-06, 100))
    assert table.average("v", 1e-6, 2.2e-6) == pytest.approx(1.0 + 2.0 * 1.6e-6, rel=1e-9)


@pytest.mark.parametrize("start, stop, message", [
    (5.0, 5.0, "is empty"),
    (6.0, 5.0, "is empty"),
    (-1.0, 5.0, "outside the record"),
    (5.0, 10.5, "outside the record"),
    (5.0, 5.05, "fewer than 10 samples"),
])
def test_average_refuses_a_bad_window(start, stop, message):
    table = ramp_table(np.linspace(0, 10, 101))
    with pytest.raises(wrdata.InputError, match=message):
        table.average("v", start, stop)
