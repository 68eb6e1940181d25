import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))
import sparam  # noqa: E402
import wrdata  # noqa: E402

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_cases  # noqa: E402

SCRIPT = ROOT / "python" / "sparam.py"
CASES = ROOT / "tests" / "cases"
STEMS = ["sp_band0", "sp_band1", "sp_band2", "sp_pd"]
GRID = np.linspace(0.1e9, 10e9, 100)  # 100 MHz steps, so no band centre or edge is a sweep point
FIGURE = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


def db(value):
    return 20 * math.log10(abs(value))


def constant(s11, s21, s12, s22):
    return lambda frequency: tuple(np.full(len(frequency), value, dtype=complex) for value in (s11, s21, s12, s22))


def write_set(folder, models, frequency=GRID, order=("s_1_1", "s_2_1", "s_1_2", "s_2_2")):
    folder.mkdir(parents=True, exist_ok=True)
    for stem in STEMS:
        entries = [np.asarray(entry, dtype=complex) for entry in models[stem](frequency)]
        values = dict(zip(("s_1_1", "s_2_1", "s_1_2", "s_2_2"), entries))
        wrdata.write(folder / f"{stem}.txt", "frequency", frequency, {name: values[name] for name in order})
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


# HAND-CHECKED SERIES RESISTORS

SERIES = {
    "s21_3432_db": db(2 / 3), "s21_3960_db": db(1 / 2), "s21_4488_db": db(4 / 5), "s21_min_db": db(1 / 2),
    "s21_band0_db": db(2 / 3), "s21_band1_db": db(1 / 2), "s21_band2_db": db(4 / 5),
    "s11_band0_db": db(1 / 3), "s11_band1_db": db(1 / 2), "s11_band2_db": db(1 / 5),
    "k_min": 1.0, "delta_max": 0.6,
    "s22_3432_db": db(1 / 3), "s22_3960_db": db(1 / 2), "s22_4488_db": db(1 / 5),
    "s11_3432_db": db(1 / 3), "s11_3960_db": db(1 / 2), "s11_4488_db": db(1 / 5),
    # flat, so no null and no reactance zero, and the only sweep point from 2 to 6 GHz is the peak
    "s11_nulls_band0": 0, "x_zeros_band0": 0, "s21_peak_band0_ghz": 5.0, "s21_peak_band0_offset_pct": 45.687646,
    "s11_nulls_band1": 0, "x_zeros_band1": 0, "s21_peak_band1_ghz": 5.0, "s21_peak_band1_offset_pct": 26.262626,
    "s11_nulls_band2": 0, "x_zeros_band2": 0, "s21_peak_band2_ghz": 5.0, "s21_peak_band2_offset_pct": 11.408200,
}


def test_series_resistors_from_command_line(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "sparam_series", folder)
    picture = tmp_path / "bands.png"
    code, figures, _, stderr = finish(launch(folder, "--plot", picture))
    assert code == 0, stderr
    assert list(figures) == list(SERIES)
    for name, value in SERIES.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name

    assert 0 < picture.stat().st_size < 100_000
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    import skrf
    touchstone = skrf.Network(str(folder / "sp_band2.s2p"))
    assert touchstone.s[:, 1, 0] == pytest.approx(np.full(3, 0.8))
    assert touchstone.s[:, 0, 0] == pytest.approx(np.full(3, 0.2))
    assert all((folder / f"{stem}.s2p").is_file() for stem in STEMS)


def test_signoff_dir_is_the_default_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "sparam_series", folder)
    code, figures, _, stderr = finish(launch(env=dict(os.environ, SIGNOFF_DIR=str(folder))))
    assert code == 0, stderr
    assert figures["delta_max"] == pytest.approx(0.6, abs=1e-7)


# CENTRE VALUES BY INTERPOLATION

def linear(s11, s21, s12, s22):
    # complex a + b*f per entry: linear interpolation reproduces it at any frequency
    def model(frequency):
        scaled = frequency / 1e9
        return tuple(start + slope * scaled for start, slope in (s11, s21, s12, s22))
    return model


LINEAR = {
    "sp_band0": linear((0.1 + 0.05j, 0.01j), (2 + 1j, 0.5 - 0.2j), (0.01, 0), (-0.2, 0.02 + 0.01j)),
    "sp_band1": linear((-0.3j, 0.02), (-3 + 0.5j, 0.4j), (0.02j, 0.001), (0.1 + 0.1j, -0.01)),
    "sp_band2": linear((0.2, -0.03j), (1.5, 0.3 + 0.3j), (0.01, 0.001j), (0.05j, 0.03)),
    "sp_pd": constant(0.9, 0.01, 0.01, 0.9),
}


def expected_at(model, frequency):
    return [complex(value[0]) for value in model(np.array([frequency]))]


def test_centre_values_are_interpolated(tmp_path):
    figures = sparam.measure([str(write_set(tmp_path, LINEAR))])
    for stem, centre in [("sp_band0", 3.432e9), ("sp_band1", 3.960e9), ("sp_band2", 4.488e9)]:
        s11, s21, s12, s22 = expected_at(LINEAR[stem], centre)
        name = round(centre / 1e6)
        assert figures[f"s21_{name}_db"] == pytest.approx(db(s21), abs=1e-6)
        assert figures[f"s11_{name}_db"] == pytest.approx(db(s11), abs=1e-6)
        assert figures[f"s22_{name}_db"] == pytest.approx(db(s22), abs=1e-6)


def test_columns_are_taken_by_name(tmp_path):
    shuffled = sparam.measure([str(write_set(tmp_path / "a", LINEAR, order=("s_2_2", "s_1_2", "s_1_1", "s_2_1")))])
    plain = sparam.measure([str(write_set(tmp_path / "b", LINEAR))])
    assert shuffled == pytest.approx(plain, abs=1e-9)


@pytest.mark.parametrize("gains, least", [((6.0, 12.0, 15.0), 6.0), ((15.0, 12.0, 6.0), 6.0), ((12.0, 4.5, 15.0), 4.5)])
def test_s21_min_picks_the_least_band(tmp_path, gains, least):
    models = {stem: constant(0.1, 10 ** (gain / 20), 0.01, 0.1) for stem, gain in zip(STEMS, gains)}
    models["sp_pd"] = constant(0.9, 0.01, 0.01, 0.9)
    figures = sparam.measure([str(write_set(tmp_path, models))])
    assert figures["s21_min_db"] == pytest.approx(least, abs=1e-6)
    assert [figures["s21_3432_db"], figures["s21_3960_db"], figures["s21_4488_db"]] == pytest.approx(gains, abs=1e-6)


# LEAST GAIN IN BAND

def gain_profile(points):
    """|S21| piecewise linear through (GHz, magnitude) points on the 100 MHz grid, 4 elsewhere."""
    def model(frequency):
        magnitude = np.full(len(frequency), 4.0)
        for ghz, value in points:
            magnitude[np.isclose(frequency, ghz * 1e9)] = value
        other = np.ones(len(frequency), dtype=complex)
        return 0.1 * other, magnitude * np.exp(-1j * np.pi / 4), 0.01 * other, 0.2 * other
    return model


def test_least_gain_inside_band_edges(tmp_path):
    models = {
        # band0: a dip to 3 at 3.4 GHz inside, deeper ones at 3.1 and 3.8 GHz outside
        "sp_band0": gain_profile([(3.1, 1.0), (3.4, 3.0), (3.8, 0.5)]),
        # band1: falling to 2 at 4.3 GHz, so the least is the upper edge
        "sp_band1": gain_profile([(4.2, 3.5), (4.3, 2.0)]),
        # band2: rising from 1 at 4.2 GHz, so the least is the lower edge
        "sp_band2": gain_profile([(4.2, 1.0), (4.3, 3.5)]),
        "sp_pd": constant(0.9, 0.01, 0.01, 0.9),
    }
    figures = sparam.measure([str(write_set(tmp_path, models))])
    assert figures["s21_band0_db"] == pytest.approx(db(3.0), abs=1e-6)
    assert figures["s21_band1_db"] == pytest.approx(db(3.5 - 1.5 * 0.24), abs=1e-6)
    assert figures["s21_band2_db"] == pytest.approx(db(1.0 + 2.5 * 0.24), abs=1e-6)
    assert figures["s21_3432_db"] == pytest.approx(db(3.0 + 1.0 * 0.32), abs=1e-6)


def edge_ramps(side, shape, outside_value, inside_value):
    """A magnitude ramp across one edge of each band, from the 100 MHz grid point just outside it to
    the one just inside, and the magnitude in dB that linear interpolation gives at the edge."""
    models = {"sp_pd": constant(0.9, 0.01, 0.01, 0.9)}
    expected = []
    for stem, low, high in [("sp_band0", 3.168e9, 3.696e9), ("sp_band1", 3.696e9, 4.224e9),
                            ("sp_band2", 4.224e9, 4.752e9)]:
        edge = low if side == "low" else high
        below = math.floor(edge / 1e8) / 10
        outside, inside = (below, below + 0.1) if side == "low" else (below + 0.1, below)
        models[stem] = shape([(outside, outside_value), (inside, inside_value)])
        share = (edge / 1e9 - outside) / (inside - outside)
        expected.append(db(outside_value + share * (inside_value - outside_value)))
    return models, expected


@pytest.mark.parametrize("side", ["low", "high"])
def test_least_gain_at_either_band_edge(tmp_path, side):
    # |S21| rises from 1 on the sweep point just outside the edge to 3 on the one just inside.
    models, expected = edge_ramps(side, gain_profile, 1.0, 3.0)
    figures = sparam.measure([str(write_set(tmp_path, models))])
    assert [figures[f"s21_band{index}_db"] for index in range(3)] == pytest.approx(expected, abs=1e-6)


def test_least_gain_of_band_pass_responses(tmp_path):
    # Single-tuned gains of 8 that peak below, inside and above their bands: band 0 (3.3456 GHz,
    # Q 3) is least at its upper edge, bands 1 (4.0123 GHz, Q 10) and 2 (4.5678 GHz, Q 3) at their
    # lower edges. The values are the analytic ones at the edges.
    folder = tmp_path / "run"
    shutil.copytree(CASES / "sparam_resonant", folder)
    figures = sparam.measure([str(folder)])
    assert figures["s21_band0_db"] == pytest.approx(16.7317, abs=0.01)
    assert figures["s21_band1_db"] == pytest.approx(12.3761, abs=0.01)
    assert figures["s21_band2_db"] == pytest.approx(17.1951, abs=0.01)


# WORST MATCH IN BAND

def profile(points):
    """|S11| piecewise linear through (GHz, magnitude) points on the 100 MHz grid, 0.1 elsewhere."""
    def model(frequency):
        magnitude = np.full(len(frequency), 0.1)
        for ghz, value in points:
            magnitude[np.isclose(frequency, ghz * 1e9)] = value
        s11 = magnitude * np.exp(1j * np.pi / 3)
        other = np.ones(len(frequency), dtype=complex)
        return s11, 4 * other, 0.01 * other, 0.2 * other
    return model


def test_worst_match_inside_band_edges(tmp_path):
    models = {
        # band0 3.168 to 3.696 GHz: peak 0.3 at 3.5 inside, 0.4 at 3.1 and 0.6 at 3.8 outside
        "sp_band0": profile([(3.1, 0.4), (3.5, 0.3), (3.8, 0.6)]),
        # band1 3.696 to 4.224 GHz: rising to 0.5 at 4.3, so the worst is the upper edge
        "sp_band1": profile([(4.2, 0.25), (4.3, 0.5)]),
        # band2 4.224 to 4.752 GHz: falling from 0.7 at 4.2, so the worst is the lower edge
        "sp_band2": profile([(4.2, 0.7), (4.3, 0.2)]),
        "sp_pd": constant(0.9, 0.01, 0.01, 0.9),
    }
    figures = sparam.measure([str(write_set(tmp_path, models))])
    assert figures["s11_band0_db"] == pytest.approx(db(0.3), abs=1e-6)
    assert figures["s11_band1_db"] == pytest.approx(db(0.25 + 0.25 * 0.24), abs=1e-6)
    assert figures["s11_band2_db"] == pytest.approx(db(0.7 - 0.5 * 0.24), abs=1e-6)


@pytest.mark.parametrize("side", ["low", "high"])
def test_worst_match_at_either_band_edge(tmp_path, side):
    # |S11| falls from 0.6 on the sweep point just outside the edge to 0.2 on the one just inside.
    models, expected = edge_ramps(side, profile, 0.6, 0.2)
    figures = sparam.measure([str(write_set(tmp_path, models))])
    assert [figures[f"s11_band{index}_db"] for index in range(3)] == pytest.approx(expected, abs=1e-6)


def test_peak_between_grid_points_is_found(tmp_path):
    # A sweep point at 3.4505 GHz holds a spike that a 1 MHz grid alone would step over.
    frequency = np.union1d(GRID, [3.450e9, 3.4505e9, 3.451e9])
    models = {stem: profile([]) for stem in STEMS}
    models["sp_band0"] = profile([(3.4505, 0.5)])
    figures = sparam.measure([str(write_set(tmp_path, models, frequency=frequency))])
    assert figures["s11_band0_db"] == pytest.approx(db(0.5), abs=1e-6)
    assert figures["s11_band1_db"] == pytest.approx(db(0.1), abs=1e-6)


# NULLS, REACTANCE ZEROS AND PEAKS

def test_resonant_cases_from_command_line(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "sparam_resonant", folder)
    code, figures, _, stderr = finish(launch(folder))
    assert code == 0, stderr

    # band 0: series RLC of 40 ohm, null of 10/90 and reactance zero at 2.1234 GHz; S21 peak at 3.3456 GHz
    assert figures["s11_null1_band0_ghz"] == pytest.approx(2.1234, abs=1e-3)
    assert figures["s11_null1_band0_db"] == pytest.approx(db(10 / 90), abs=0.05)
    assert figures["s11_nulls_band0"] == 1
    assert figures["x_zeros_band0"] == 1
    assert figures["x_zero1_band0_ghz"] == pytest.approx(2.1234, abs=1e-3)
    assert figures["s21_peak_band0_ghz"] == pytest.approx(3.3456, abs=1e-3)
    assert figures["s21_peak_band0_offset_pct"] == pytest.approx((3.3456 / 3.432 - 1) * 100, abs=0.03)

    # band 1: dips at 1.6 (-12 dB), 3.3 (-25 dB) and 6.7 GHz (-18 dB) inside the span, deeper ones
    # outside it, the phase through pi every 2.2 GHz from 1.321 GHz, S21 peak at 4.0123 GHz
    assert figures["s11_null1_band1_ghz"] == pytest.approx(3.3, abs=1e-3)
    assert figures["s11_null1_band1_db"] == pytest.approx(-25, abs=0.05)
    assert figures["s11_null2_band1_ghz"] == pytest.approx(6.7, abs=1e-3)
    assert figures["s11_null2_band1_db"] == pytest.approx(-18, abs=0.05)
    assert figures["s11_nulls_band1"] == 3
    assert figures["x_zeros_band1"] == 4
    assert figures["x_zero1_band1_ghz"] == pytest.approx(1.321, abs=1e-3)
    assert figures["x_zero2_band1_ghz"] == pytest.approx(3.521, abs=1e-3)
    assert figures["s21_peak_band1_ghz"] == pytest.approx(4.0123, abs=1e-3)
    assert figures["s21_peak_band1_offset_pct"] == pytest.approx((4.0123 / 3.96 - 1) * 100, abs=0.03)

    # band 2: dips at 2.4321 (-16 dB), 5.2123 (-30 dB) and 7.4 GHz (-8 dB), one zero at 4.4321 GHz,
    # S21 peak at 4.5678 GHz below a greater one at 7.5 GHz
    assert figures["s11_null1_band2_ghz"] == pytest.approx(2.4321, abs=1e-3)
    assert figures["s11_null1_band2_db"] == pytest.approx(-16, abs=0.05)
    assert figures["s11_null2_band2_ghz"] == pytest.approx(5.2123, abs=1e-3)
    assert figures["s11_null2_band2_db"] == pytest.approx(-30, abs=0.05)
    assert figures["s11_nulls_band2"] == 2
    assert figures["x_zeros_band2"] == 1
    assert figures["x_zero1_band2_ghz"] == pytest.approx(4.4321, abs=1e-3)
    assert figures["s21_peak_band2_ghz"] == pytest.approx(4.5678, abs=1e-3)
    assert figures["s21_peak_band2_offset_pct"] == pytest.approx((4.5678 / 4.488 - 1) * 100, abs=0.03)

    for missing in ["s11_null2_band0_ghz", "s11_null2_band0_db", "x_zero2_band0_ghz", "x_zero2_band2_ghz"]:
        assert missing not in figures


FINE = np.linspace(0.1e9, 10e9, 397)  # 25 MHz


def reflecting(s11, s21=None):
    def model(frequency):
        other = np.ones(len(frequency), dtype=complex)
        gain = 4 * other if s21 is None else s21(frequency)
        return s11(frequency), gain, 0.01 * other, 0.2 * other
    return model


def one_band(model):
    models = {stem: reflecting(lambda frequency: np.full(len(frequency), 0.3 + 0.1j)) for stem in STEMS}
    models["sp_band1"] = model
    return models


@pytest.mark.parametrize("first, second", [(-20.0, -30.0), (-30.0, -20.0)])
def test_two_nulls_in_either_order_of_depth(tmp_path, first, second):
    # A third, shallower null at 7 GHz is counted but not shown.
    def s11(frequency):
        return make_cases.dipped(frequency, [(3e9, first), (6e9, second), (7.2e9, -14)], 1.5e9, 4e9)

    figures = sparam.measure([str(write_set(tmp_path, one_band(reflecting(s11)), frequency=FINE))])
    assert figures["s11_null1_band1_ghz"] == pytest.approx(3.0, abs=1e-3)
    assert figures["s11_null1_band1_db"] == pytest.approx(first, abs=0.05)
    assert figures["s11_null2_band1_ghz"] == pytest.approx(6.0, abs=1e-3)
    assert figures["s11_null2_band1_db"] == pytest.approx(second, abs=0.05)
    assert figures["s11_nulls_band1"] == 3
    assert figures["s11_nulls_band0"] == 0 and figures["s11_nulls_band2"] == 0
    assert "s11_null1_band0_ghz" not in figures


@pytest.mark.parametrize("depth, counted", [(-9.5, 0), (-10.5, 1)])
def test_null_count_holds_only_nulls_below_10_db(tmp_path, depth, counted):
    def s11(frequency):
        return make_cases.dipped(frequency, [(4e9, depth)], 1.5e9, 4e9)

    figures = sparam.measure([str(write_set(tmp_path, one_band(reflecting(s11)), frequency=FINE))])
    assert figures["s11_null1_band1_db"] == pytest.approx(depth, abs=0.05)
    assert figures["s11_nulls_band1"] == counted


def test_ripple_below_a_tenth_of_a_decibel_is_no_null(tmp_path):
    # 0.05 dB of ripple with a 0.5 GHz period on a flat -6 dB match, plus one real null at 5 GHz
    def s11(frequency):
        ripple = 10 ** (0.025 * np.sin(2 * np.pi * frequency / 0.5e9) / 20)
        return make_cases.dipped(frequency, [(5e9, -20)], 1.5e9, 4e9) * ripple

    figures = sparam.measure([str(write_set(tmp_path, one_band(reflecting(s11)), frequency=FINE))])
    assert figures["s11_null1_band1_ghz"] == pytest.approx(5.0, abs=0.01)
    assert "s11_null2_band1_ghz" not in figures
    assert figures["s11_nulls_band1"] == 1


@pytest.mark.parametrize("resistance, inductance", [(30, 3e-9), (45, 8e-9)])
def test_series_rlc_null_and_reactance_zero(tmp_path, resistance, inductance):
    def s11(frequency):
        return make_cases.series_rlc(frequency, resistance, inductance, 4.321e9)

    figures = sparam.measure([str(write_set(tmp_path, one_band(reflecting(s11)), frequency=FINE))])
    assert figures["s11_null1_band1_ghz"] == pytest.approx(4.321, abs=1e-3)
    assert figures["s11_null1_band1_db"] == pytest.approx(db((50 - resistance) / (50 + resistance)), abs=0.05)
    assert figures["x_zeros_band1"] == 1
    assert figures["x_zero1_band1_ghz"] == pytest.approx(4.321, abs=1e-3)


@pytest.mark.parametrize("centre_ghz, offset", [(3.0, 3.0 / 3.96 - 1), (5.5, 5.5 / 3.96 - 1)])
def test_peak_on_either_side_of_the_centre(tmp_path, centre_ghz, offset):
    def s21(frequency):
        return make_cases.band_pass(frequency, 10, centre_ghz * 1e9 + 12.3e6, 5)

    model = reflecting(lambda frequency: np.full(len(frequency), 0.2 + 0j), s21)
    figures = sparam.measure([str(write_set(tmp_path, one_band(model), frequency=FINE))])
    assert figures["s21_peak_band1_ghz"] == pytest.approx(centre_ghz + 0.0123, abs=1e-3)
    assert figures["s21_peak_band1_offset_pct"] == pytest.approx((offset + 0.0123 / 3.96) * 100, abs=0.03)


# STABILITY

AMPLIFIER = (0.3, 4.0, 0.05, 0.4)  # K = 1.891, |delta| = 0.08
PAD_6DB = (0.0, 0.5, 0.5, 0.0)  # K = 2.125, |delta| = 0.25
SERIES_50 = (1 / 3, 2 / 3, 2 / 3, 1 / 3)  # K = 1, |delta| = 1/3
UNSTABLE = (0.9, 5.0, 0.1, 0.8)  # K = -0.4016, |delta| = 0.22


def matched_line(frequency):
    delay = np.exp(-2j * np.pi * frequency * 80e-12)
    zero = np.zeros(len(frequency), dtype=complex)
    return zero, delay, delay, zero  # K = 1, |delta| = 1


def test_hand_values_of_k_and_delta(tmp_path):
    models = {"sp_band0": constant(*AMPLIFIER), "sp_band1": constant(*PAD_6DB),
              "sp_band2": constant(*AMPLIFIER), "sp_pd": constant(*AMPLIFIER)}
    figures = sparam.measure([str(write_set(tmp_path / "pad", models))])
    assert figures["k_min"] == pytest.approx(0.7564 / 0.4, abs=1e-6)
    assert figures["delta_max"] == pytest.approx(0.25, abs=1e-7)

    models["sp_band1"] = matched_line
    figures = sparam.measure([str(write_set(tmp_path / "line", models))])
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-6)
    assert figures["delta_max"] == pytest.approx(1.0, abs=1e-7)


def test_series_resistor_between_lines(tmp_path):
    # Matched 50 ps lines on both sides turn the phase only: K = 1 and |delta| = 1/3 stay.
    def model(frequency):
        turn = np.exp(-2j * np.pi * frequency * 100e-12)
        return turn / 3, 2 * turn / 3, 2 * turn / 3, turn / 3

    models = {stem: constant(*AMPLIFIER) for stem in STEMS}
    models["sp_band0"] = model
    figures = sparam.measure([str(write_set(tmp_path, models))])
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-6)
    assert figures["delta_max"] == pytest.approx(1 / 3, abs=1e-7)
    assert figures["s21_3432_db"] == pytest.approx(db(2 / 3), abs=0.01)


@pytest.mark.parametrize("order", ["first", "last"])
def test_k_min_and_delta_max_in_either_file(tmp_path, order):
    models = {stem: constant(*AMPLIFIER) for stem in STEMS}
    if order == "first":
        models["sp_band0"] = constant(*UNSTABLE)
        models["sp_pd"] = constant(*SERIES_50)
    else:
        models["sp_band0"] = constant(*SERIES_50)
        models["sp_pd"] = constant(*UNSTABLE)
    figures = sparam.measure([str(write_set(tmp_path, models))])
    assert figures["k_min"] == pytest.approx(-0.4016, abs=1e-6)
    assert figures["delta_max"] == pytest.approx(1 / 3, abs=1e-7)


def test_stability_counts_every_point_of_the_sweep_only(tmp_path):
    # One point at 7.3 GHz has lower K and a larger determinant, and the sweep runs on to 12 GHz
    # with an unstable point that lies beyond the 10 GHz limit.
    frequency = np.concatenate((GRID, [11e9, 12e9]))

    def model(points):
        stack = [np.full(len(points), value, dtype=complex) for value in AMPLIFIER]
        for index in np.flatnonzero(np.isclose(points, 7.3e9)):
            for entry, value in zip(stack, SERIES_50):
                entry[index] = value
        for index in np.flatnonzero(points > 10.5e9):
            for entry, value in zip(stack, UNSTABLE):
                entry[index] = value
        return tuple(stack)

    models = {stem: constant(*AMPLIFIER) for stem in STEMS}
    models["sp_band2"] = model
    figures = sparam.measure([str(write_set(tmp_path, models, frequency=frequency))])
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-6)
    assert figures["delta_max"] == pytest.approx(1 / 3, abs=1e-7)


def test_unilateral_everywhere_is_refused(tmp_path):
    models = {stem: constant(0.2, 4.0, 0.0, 0.2) for stem in STEMS}
    with pytest.raises(wrdata.InputError, match="infinite"):
        sparam.measure([str(write_set(tmp_path, models))])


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
    "missing first": lambda folder: (folder / "sp_band0.txt").unlink(),
    "missing last": lambda folder: (folder / "sp_pd.txt").unlink(),
    "empty": lambda folder: (folder / "sp_band1.txt").write_text(""),
    "header renamed": lambda folder: edit_line(folder / "sp_band2.txt", 0, lambda line: line.replace("frequency", "freq")),
    "header lost": lambda folder: edit_line(folder / "sp_band2.txt", 0, lambda line: ""),
    "header short": lambda folder: edit_line(folder / "sp_band0.txt", 0, lambda line: line.rsplit("s_2_2", 1)[0] + "\n"),
    "header unknown": lambda folder: edit_line(folder / "sp_pd.txt", 0, lambda line: line.replace("s_1_2", "s_3_2")),
    "non-numeric": lambda folder: edit_line(folder / "sp_band1.txt", 40, replace_field(3, "0.5O")),
    "nan": lambda folder: edit_line(folder / "sp_band1.txt", 40, replace_field(5, "nan")),
    "truncated row": lambda folder: edit_line(folder / "sp_band0.txt", 60, lambda line: " ".join(line.split()[:7]) + "\n"),
    "truncated file": lambda folder: (folder / "sp_pd.txt").write_text((folder / "sp_pd.txt").read_text()[:-40]),
    "repeated frequency": lambda folder: edit_line(folder / "sp_band2.txt", 50, lambda line: line * 2),
    "starts at 1 GHz": lambda folder: write_set(folder, LINEAR, frequency=np.linspace(1e9, 10e9, 91)),
    "stops at 5 GHz": lambda folder: write_set(folder, LINEAR, frequency=np.linspace(0.1e9, 5e9, 50)),
}


@pytest.fixture(scope="module")
def broken_runs(tmp_path_factory):
    processes = {}
    for name, damage in [("intact", lambda folder: None), *BROKEN.items()]:
        folder = write_set(tmp_path_factory.mktemp("broken"), LINEAR)
        damage(folder)
        processes[name] = launch(folder)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    processes["no folder"] = launch(env=environment)
    processes["folder absent"] = launch(tmp_path_factory.mktemp("absent") / "nothing")
    return {name: finish(process) for name, process in processes.items()}


def test_intact_control_passes(broken_runs):
    code, figures, _, stderr = broken_runs["intact"]
    assert code == 0, stderr
    assert len(figures) == len(SERIES)


@pytest.mark.parametrize("name", [*BROKEN, "no folder", "folder absent"])
def test_broken_input_gives_no_figure(broken_runs, name):
    code, figures, stdout, stderr = broken_runs[name]
    assert code != 0
    assert "=" not in stdout
    assert "error" in stderr
