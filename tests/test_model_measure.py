import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))
import model_measure  # noqa: E402

STEP = 4e-12
TIME = np.arange(0, 110e-9 + STEP / 2, STEP)
F1, F2 = 3.955e9, 3.965e9


def test_available_power_gives_the_open_circuit_amplitude():
    # -25 dBm into 50 ohm is 12.6 mV peak across the load, so 25.2 mV... open circuit is twice that
    assert model_measure.amplitude_of(-25.0) == pytest.approx(2 * np.sqrt(2 * 50 * 10 ** (-5.5)), rel=1e-12)
    assert model_measure.amplitude_of(0.0) == pytest.approx(0.63246, rel=1e-4)


def test_tone_amplitudes_of_a_known_record():
    record = 0.3 + 0.05 * np.cos(2 * np.pi * F1 * TIME + 0.4) + 0.02 * np.sin(2 * np.pi * F2 * TIME - 1.0)
    found = model_measure.tone_amplitudes(TIME, record, [F1, F2, 2 * F1 - F2], 10e-9, 110e-9)
    assert found == pytest.approx([0.05, 0.02, 0.0], abs=1e-9)


@pytest.mark.parametrize("damage", ["outside", "nan", "sparse", "shape", "too_close"])
def test_tone_amplitudes_refuse_a_bad_record(damage):
    time, record, window, tones = TIME, np.cos(2 * np.pi * F1 * TIME), (10e-9, 110e-9), [F1, F2]
    if damage == "outside":
        window = (10e-9, 130e-9)
    elif damage == "nan":
        record = record.copy()
        record[100] = np.nan
    elif damage == "sparse":
        time, record = time[::40], record[::40]
    elif damage == "shape":
        record = record[:-1]
    elif damage == "too_close":
        tones, window = [F1, F1 + 1e5], (100e-9, 110e-9)
    with pytest.raises(model_measure.MeasureError):
        model_measure.tone_amplitudes(time, record, tones, *window)


def test_transducer_gain_counts_the_source_as_open_circuit():
    # 1 V open circuit into a matched 50 ohm load gives 0.5 V, so 0.5 V out is 0 dB
    assert model_measure.transducer_gain_db(1.0, 0.5) == pytest.approx(0.0, abs=1e-12)
    assert model_measure.transducer_gain_db(0.1, 0.5) == pytest.approx(20.0)
    with pytest.raises(model_measure.MeasureError):
        model_measure.transducer_gain_db(0.0, 0.5)


def cubic_record(amplitude, a1, a3):
    drive = amplitude * (np.cos(2 * np.pi * F1 * TIME) + np.cos(2 * np.pi * F2 * TIME))
    return drive, a1 * drive + a3 * drive ** 3


def test_intercept_of_a_known_cubic():
    # y = a1 x + a3 x^3 has its input intercept where A^2 = 4 a1 / (3 |a3|)
    a1, a3, amplitude = 5.0, -40.0, 1e-3
    _, output = cubic_record(amplitude, a1, a3)
    tones = [F1, F2, 2 * F1 - F2, 2 * F2 - F1]
    found = model_measure.tone_amplitudes(TIME, output, tones, 10e-9, 110e-9)
    input_dbm = 10 * np.log10(amplitude ** 2 / (2 * 50) / 1e-3)
    intercept = np.sqrt(4 * a1 / (3 * abs(a3)))
    expected = 10 * np.log10(intercept ** 2 / (2 * 50) / 1e-3)
    assert model_measure.intercept_dbm(input_dbm, found[:2], found[2:]) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("products", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_intercept_takes_the_worse_side(products):
    # the larger product sets the intercept, whichever side it is on
    found = model_measure.intercept_dbm(-35.0, (0.1, 0.1), products)
    assert found == pytest.approx(-35.0 + 10 * np.log10(0.1 / 2e-3))


def test_intercept_refuses_missing_tones():
    with pytest.raises(model_measure.MeasureError):
        model_measure.intercept_dbm(-35.0, (0.1,), (1e-3, 1e-3))
    with pytest.raises(model_measure.MeasureError):
        model_measure.intercept_dbm(-35.0, (0.1, 0.0), (1e-3, 1e-3))


@pytest.mark.parametrize("errors", [{3432: 0.2, 3960: -0.7, 4488: 0.4}, {3432: -0.7, 3960: 0.2, 4488: 0.4}])
def test_worst_error_is_the_largest_magnitude(errors):
    key, value = model_measure.worst_error(errors)
    assert value == pytest.approx(0.7)
    assert errors[key] == -0.7
    with pytest.raises(model_measure.MeasureError):
        model_measure.worst_error({})
