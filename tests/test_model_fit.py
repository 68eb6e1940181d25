import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))
import model_fit  # noqa: E402

# A band-pass admittance of the kind the macro shows: two resonances, one real pole and a
# direct term, in s / w0.
POLES = [complex(-0.07, 0.54), complex(-0.10, 0.86), complex(-0.6, 0.0), complex(-2.5, 0.0)]
RESIDUES = [complex(0.004, -0.002), complex(-0.006, 0.003), complex(0.02, 0.0), complex(-0.05, 0.0)]
DIRECT = 0.013
GRID = 1j * np.linspace(0.37, 2.0, 200)


def sorted_poles(poles):
    return np.sort_complex(np.array(poles))


# RATIONAL FIT

def test_vector_fit_recovers_known_poles_and_residues():
    response = model_fit.evaluate(GRID, POLES, RESIDUES, DIRECT)
    poles, residues, direct = model_fit.vector_fit(GRID, response, 3)

    assert np.allclose(sorted_poles(poles), sorted_poles(POLES), atol=1e-7)
    found = dict(zip(np.round(poles, 6), residues))
    for pole, residue in zip(POLES, RESIDUES):
        assert found[np.round(pole, 6)] == pytest.approx(residue, abs=1e-8)
    assert direct == pytest.approx(DIRECT, abs=1e-9)


def test_vector_fit_with_weights_still_recovers_the_function():
    response = model_fit.evaluate(GRID, POLES, RESIDUES, DIRECT)
    poles, residues, direct = model_fit.vector_fit(GRID, response, 3, weight=1 / np.abs(response))
    fitted = model_fit.evaluate(GRID, poles, residues, direct)
    assert np.max(np.abs(fitted - response) / np.abs(response)) < 1e-8


def test_vector_fit_reflects_unstable_poles():
    # a right-half-plane resonance is fitted by its stable mirror, which has the same magnitude
    unstable = [complex(0.05, 0.9)]
    response = model_fit.evaluate(GRID, unstable, [complex(0.01, 0.002)], 0.0)
    poles, _, _ = model_fit.vector_fit(GRID, response, 1)
    assert all(pole.real < 0 for pole in poles)


def test_sections_equal_the_partial_fractions():
    poles = POLES[:3]   # one lone real pole gets a cancelling partner
    residues = RESIDUES[:3]
    parts = model_fit.sections(poles, residues, 3)
    assert len(parts) == 3
    assert np.allclose(model_fit.evaluate_sections(GRID, parts, DIRECT),
                       model_fit.evaluate(GRID, poles, residues, DIRECT), rtol=1e-12, atol=1e-15)


def test_sections_pad_with_silent_parts_and_refuse_too_many():
    parts = model_fit.sections(POLES[:1], RESIDUES[:1], 3)
    assert parts[1]["b0"] == parts[1]["b1"] == 0
    with pytest.raises(model_fit.FitError):
        model_fit.sections(POLES, RESIDUES, 2)


def test_known_section_coefficients():
    # r / (s - p) + conj: p = -0.1 + 0.8j, r = 0.02 + 0.01j gives (0.04 s + 0.02) / (s^2 + 0.2 s + 0.65)
    part = model_fit.sections([complex(-0.1, 0.8)], [complex(0.02, 0.01)])[0]
    assert part == pytest.approx({"a0": 0.65, "a1": 0.2, "b0": -2 * (0.02 * -0.1 + 0.01 * 0.8), "b1": 0.04})
    assert part["b0"] == pytest.approx(-0.012)


@pytest.mark.parametrize("damage", ["nan", "length", "off_axis", "few"])
def test_vector_fit_refuses_a_garbled_input(damage):
    response = model_fit.evaluate(GRID, POLES, RESIDUES, DIRECT)
    grid = GRID.copy()
    if damage == "nan":
        response[17] = np.nan
    elif damage == "length":
        response = response[:-1]
    elif damage == "off_axis":
        grid = grid + 0.1
    elif damage == "few":
        grid, response = grid[:8], response[:8]
    with pytest.raises(model_fit.FitError):
        model_fit.vector_fit(grid, response, 3)


def test_vector_fit_refuses_text():
    with pytest.raises(model_fit.FitError):
        model_fit.vector_fit(["a", "b", "c", "d", "e"], [1, 2, 3, 4, 5], 1)


# STAGE POLYNOMIALS

COEFFICIENTS = {(0, 0): 4.9e-3, (1, 0): 2.72e-2, (0, 1): 9.4e-4, (2, 0): 4.1e-2, (1, 1): -3.0e-3,
                (0, 2): -1.2e-3, (3, 0): -1.8e-2, (2, 1): 6.0e-3, (1, 2): 2.0e-3, (0, 3): 5.0e-4}


def sweep():
    gate, drain = np.meshgrid(np.linspace(-0.3, 0.3, 61), np.linspace(-0.45, 0.45, 37))
    return gate.ravel(), drain.ravel()


def test_polynomial_fit_recovers_known_coefficients():
    x, y = sweep()
    current = model_fit.polynomial_value(COEFFICIENTS, x, y)
    found = model_fit.polynomial_fit(x, y, current)
    for key, value in COEFFICIENTS.items():
        assert found[key] == pytest.approx(value, rel=1e-9, abs=1e-15)


def test_odd_part_keeps_only_odd_powers():
    u = np.array([-0.02, 0.01, 0.03])
    alpha, beta = 7.0, -10.0
    expected = ((COEFFICIENTS[(1, 0)] * alpha + COEFFICIENTS[(0, 1)] * beta) * u
                + (COEFFICIENTS[(3, 0)] * alpha ** 3 + COEFFICIENTS[(2, 1)] * alpha ** 2 * beta
                   + COEFFICIENTS[(1, 2)] * alpha * beta ** 2 + COEFFICIENTS[(0, 3)] * beta ** 3) * u ** 3)
    assert np.allclose(model_fit.odd_part(COEFFICIENTS, alpha, beta, u), expected, rtol=1e-12)
    assert model_fit.stage_slope(COEFFICIENTS, alpha, beta) == pytest.approx(2.72e-2 * 7 - 9.4e-4 * 10)


@pytest.mark.parametrize("damage", ["nan", "length", "flat_drain", "few"])
def test_polynomial_fit_refuses_a_garbled_sweep(damage):
    x, y = sweep()
    current = model_fit.polynomial_value(COEFFICIENTS, x, y)
    if damage == "nan":
        current[5] = np.inf
    elif damage == "length":
        current = current[:-3]
    elif damage == "flat_drain":
        y = np.zeros_like(y)
    elif damage == "few":
        x, y, current = x[:12], y[:12], current[:12]
    with pytest.raises(model_fit.FitError):
        model_fit.polynomial_fit(x, y, current)


def test_stage_ratios_take_the_drain_in_phase_with_the_gate():
    port = 0.5 * np.exp(0.3j)
    gate = 3.0 * np.exp(0.3j + np.pi * 1j)            # inverted, six times the port
    drain = -1.5 * gate * np.exp(0.2j)                # 1.5 times the gate, inverted, 0.2 rad late
    alpha, beta = model_fit.stage_ratios(port, gate, drain)
    assert alpha == pytest.approx(-6.0)
    assert beta == pytest.approx(6.0 * 1.5 * np.cos(0.2))
    alpha, beta = model_fit.stage_ratios(port, -gate, -drain)
    assert alpha == pytest.approx(6.0)
    assert beta == pytest.approx(-6.0 * 1.5 * np.cos(0.2))


def test_stage_ratios_refuse_a_silent_port():
    with pytest.raises(model_fit.FitError):
        model_fit.stage_ratios(0, 1, 1)
    with pytest.raises(model_fit.FitError):
        model_fit.stage_ratios(1, complex(np.nan, 0), 1)
