import numpy as np


class FitError(Exception):
    pass


# CHECKS

def finite_array(values, what, dtype=float, ndim=1, least=1):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise FitError(f"{what} is not numeric: {error}") from None
    if array.ndim != ndim:
        raise FitError(f"{what} has {array.ndim} dimensions, expected {ndim}")
    if array.shape[0] < least:
        raise FitError(f"{what} has {array.shape[0]} entries, at least {least} are needed")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{what} holds a value that is not finite")
    return array


# RATIONAL FUNCTIONS
# A function of the normalised frequency s = j w / w0 is held as poles and residues with a
# direct term: H(s) = d + sum(r / (s - p)). A complex pole stands for its conjugate pair too
# (r / (s - p) + conj(r) / (s - conj(p))), and a real pole has a real residue.

REAL_LIMIT = 1e-9


def is_real(pole):
    return abs(pole.imag) <= REAL_LIMIT * max(1.0, abs(pole))


def order(poles):
    return sum(1 if is_real(pole) else 2 for pole in poles)


def starting_poles(low, high, pairs, damping=0.01):
    peaks = np.linspace(low, high, pairs)
    return list(peaks * (-damping + 1j))


def basis(s, poles):
    """Real basis of the partial fractions, two columns for each complex pole."""
    columns = []
    for pole in poles:
        if is_real(pole):
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - np.conj(pole)))
            columns.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
    return np.column_stack(columns)


def realisation(poles):
    """State matrix A and input vector b whose transfer to each state is the basis."""
    size = order(poles)
    a = np.zeros((size, size))
    b = np.zeros(size)
    k = 0
    for pole in poles:
        if is_real(pole):
            a[k, k] = pole.real
            b[k] = 1
            k += 1
        else:
            a[k:k + 2, k:k + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[k] = 2
            k += 2
    return a, b


def residues_from(solution, poles):
    residues = []
    k = 0
    for pole in poles:
        if is_real(pole):
            residues.append(complex(solution[k]))
            k += 1
        else:
            residues.append(complex(solution[k], solution[k + 1]))
            k += 2
    return residues


def stable(eigenvalues):
    poles = []
    for value in eigenvalues:
        value = complex(-abs(value.real), value.imag)
        if is_real(value):
            poles.append(complex(value.real, 0.0))
        elif value.imag > 0:
            poles.append(value)
    return poles


def stacked(rows, values):
    return np.vstack([rows.real, rows.imag]), np.concatenate([values.real, values.imag])


def vector_fit(s, h, pairs, iterations=40, weight=None, tolerance=1e-12):
    """Vector fitting of h(s) with 2 * pairs poles.

    Returns (poles, residues, direct). Poles that wander into the right half plane are
    reflected, so the result is stable.
    """
    s = finite_array(s, "frequency", complex, least=4)
    h = finite_array(h, "response", complex, least=4)
    if s.shape != h.shape:
        raise FitError(f"frequency has {s.size} points and response {h.size}")
    if np.any(s.real != 0) or np.any(s.imag <= 0):
        raise FitError("frequencies must be positive and on the imaginary axis")
    if pairs < 1:
        raise FitError("at least one pole pair is needed")
    if s.size < 4 * pairs + 2:
        raise FitError(f"{s.size} points are too few for {pairs} pole pairs")
    weight = np.ones(s.size) if weight is None else finite_array(weight, "weight")
    if weight.shape != s.shape:
        raise FitError("weight and frequency differ in length")

    poles = starting_poles(s.imag.min(), s.imag.max(), pairs)
    for _ in range(iterations):
        phi = basis(s, poles)
        size = phi.shape[1]
        rows = np.column_stack([phi, np.ones(s.size), -h[:, None] * phi]) * weight[:, None]
        matrix, target = stacked(rows, h * weight)
        sigma = np.linalg.lstsq(matrix, target, rcond=None)[0][size + 1:]

        a, b = realisation(poles)
        moved = stable(np.linalg.eigvals(a - np.outer(b, sigma)))
        change = np.max(np.abs(np.sort_complex(np.array(moved)) - np.sort_complex(np.array(poles)))) \
            if len(moved) == len(poles) else np.inf
        poles = moved
        if change < tolerance:
            break

    phi = basis(s, poles)
    rows = np.column_stack([phi, np.ones(s.size)]) * weight[:, None]
    matrix, target = stacked(rows, h * weight)
    solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
    return poles, residues_from(solution, poles), float(solution[-1])


def evaluate(s, poles, residues, direct):
    s = np.asarray(s, dtype=complex)
    total = np.full(s.shape, direct, dtype=complex)
    for pole, residue in zip(poles, residues):
        if is_real(pole):
            total += residue.real / (s - pole.real)
        else:
            total += residue / (s - pole) + np.conj(residue) / (s - np.conj(pole))
    return total


def sections(poles, residues, count=None):
    """Second-order sections (b0 + b1 s) / (a0 + a1 s + s^2) of the partial fractions.

    A complex pole makes one section. Real poles are taken two at a time, and a lone one
    gets a cancelling partner at s = -1, so that every section has the same form. Sections
    with no output pad the list to count.
    """
    result = []
    real = []
    for pole, residue in zip(poles, residues):
        if is_real(pole):
            real.append((pole.real, residue.real))
            continue
        result.append({
            "a0": abs(pole) ** 2,
            "a1": -2 * pole.real,
            "b0": -2 * (residue.real * pole.real + residue.imag * pole.imag),
            "b1": 2 * residue.real,
        })
    if len(real) % 2:
        pole, residue = real.pop()
        result.append({"a0": -pole, "a1": 1 - pole, "b0": residue, "b1": residue})
    for (p1, r1), (p2, r2) in zip(real[0::2], real[1::2]):
        result.append({"a0": p1 * p2, "a1": -(p1 + p2), "b0": -(r1 * p2 + r2 * p1), "b1": r1 + r2})
    if count is not None:
        if len(result) > count:
            raise FitError(f"{len(result)} sections do not fit in {count}")
        result += [{"a0": 1.0, "a1": 1.0, "b0": 0.0, "b1": 0.0}] * (count - len(result))
    return result


def evaluate_sections(s, parts, direct):
    s = np.asarray(s, dtype=complex)
    total = np.full(s.shape, direct, dtype=complex)
    for part in parts:
        total += (part["b0"] + part["b1"] * s) / (part["a0"] + part["a1"] * s + s * s)
    return total


# STAGE POLYNOMIALS
# A stage's drain current about its bias point, in the gate and drain excursions x and y:
# i = sum of c[i, j] x^i y^j over i + j <= degree.

def terms(degree):
    return [(i, total - i) for total in range(degree + 1) for i in range(total, -1, -1)]


def polynomial_fit(x, y, current, degree=3, least_points=None):
    x = finite_array(x, "gate excursion", least=1)
    y = finite_array(y, "drain excursion", least=1)
    current = finite_array(current, "drain current", least=1)
    if not x.shape == y.shape == current.shape:
        raise FitError("gate, drain and current columns differ in length")
    powers = terms(degree)
    least_points = least_points or 2 * len(powers)
    if x.size < least_points:
        raise FitError(f"{x.size} points are too few for a degree-{degree} polynomial")
    if np.ptp(x) == 0 or np.ptp(y) == 0:
        raise FitError("the sweep does not move both the gate and the drain")
    matrix = np.column_stack([x ** i * y ** j for i, j in powers])
    solution, _, rank, _ = np.linalg.lstsq(matrix, current, rcond=None)
    if rank < len(powers):
        raise FitError("the sweep points do not determine every coefficient")
    return dict(zip(powers, solution))


def polynomial_value(coefficients, x, y):
    return sum(value * np.asarray(x) ** i * np.asarray(y) ** j for (i, j), value in coefficients.items())


def odd_part(coefficients, alpha, beta, u):
    """Odd part of the stage current along the line x = alpha u, y = beta u."""
    forward = polynomial_value(coefficients, alpha * u, beta * u)
    backward = polynomial_value(coefficients, -alpha * u, -beta * u)
    return 0.5 * (forward - backward)


def stage_slope(coefficients, alpha, beta):
    return coefficients.get((1, 0), 0.0) * alpha + coefficients.get((0, 1), 0.0) * beta


def stage_ratios(port, gate, drain):
    """Gate and drain excursions per volt at the port, in phase with the port voltage.

    alpha is the gate's magnitude, negative where the gate swings against the port, and beta
    takes the drain's part in phase with the gate.
    """
    values = [complex(port), complex(gate), complex(drain)]
    if not all(np.isfinite(value.real) and np.isfinite(value.imag) for value in values):
        raise FitError("a node voltage is not finite")
    if port == 0 or gate == 0:
        raise FitError("the port or the gate carries no signal")
    alpha = abs(gate / port) * (1.0 if (gate / port).real >= 0 else -1.0)
    return alpha, alpha * (drain / gate).real
