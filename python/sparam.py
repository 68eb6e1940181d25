import argparse
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.signal import find_peaks

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

SWEEP = (0.1e9, 10e9)
BANDS = [  # file stem, centre, low edge, high edge (Hz)
    ("sp_band0", 3.432e9, 3.168e9, 3.696e9),
    ("sp_band1", 3.960e9, 3.696e9, 4.224e9),
    ("sp_band2", 4.488e9, 4.224e9, 4.752e9),
]
POWER_DOWN = "sp_pd"
COLUMNS = {name: wrdata.COMPLEX for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")}
ENTRIES = {"s21": (1, 0), "s22": (1, 1), "s11": (0, 0)}
GRID_STEP = 1e6
FLOOR_DB = -300.0
NULL_SPAN = (1e9, 8e9)
NULL_DEPTH_DB = -10.0
NULL_PROMINENCE_DB = 0.1
PEAK_SPAN = (2e9, 6e9)
SHOWN = 2  # nulls and reactance zeros printed by frequency


def db(values):
    # An ideal match has |S| = 0, so the magnitude is floored to keep the figure finite.
    return 20 * np.log10(np.maximum(np.abs(values), 10 ** (FLOOR_DB / 20)))


def mhz(frequency):
    return round(frequency / 1e6)


def load(folder, stem):
    table = wrdata.read(folder / f"{stem}.txt", "frequency", COLUMNS)
    table.require_span(*SWEEP, "0.1 to 10 GHz")

    s = np.empty((len(table.scale), 2, 2), dtype=complex)
    s[:, 0, 0] = table["s_1_1"]
    s[:, 1, 0] = table["s_2_1"]
    s[:, 0, 1] = table["s_1_2"]
    s[:, 1, 1] = table["s_2_2"]
    frequency = skrf.Frequency.from_f(table.scale, unit="hz")
    return table, skrf.Network(frequency=frequency, s=s, z0=50, name=stem)


def resample(table, network, frequencies):
    grid = skrf.Frequency.from_f(table.clip(np.atleast_1d(frequencies)), unit="hz")
    return network.interpolate(grid, kind="linear", coords="cart")


def band_grid(table, low, high):
    # Sweep points inside the band are added because a peak of the interpolated data lies on one.
    dense = np.linspace(low, high, int(round((high - low) / GRID_STEP)) + 1)
    inside = table.scale[(table.scale > low) & (table.scale < high)]
    return np.union1d(dense, inside)


def vertex(frequency, values, index):
    """Frequency and value at the vertex of the parabola through a sweep point and its two neighbours."""
    (f0, f1, f2), (y0, y1, y2) = frequency[index - 1:index + 2], values[index - 1:index + 2]
    bend = (f1 - f0) * (y1 - y2) - (f1 - f2) * (y1 - y0)
    if bend == 0:  # flat bottom
        return f1, y1
    top = f1 - 0.5 * ((f1 - f0) ** 2 * (y1 - y2) - (f1 - f2) ** 2 * (y1 - y0)) / bend
    top = min(max(top, f0), f2)
    value = (y0 * (top - f1) * (top - f2) / ((f0 - f1) * (f0 - f2))
             + y1 * (top - f0) * (top - f2) / ((f1 - f0) * (f1 - f2))
             + y2 * (top - f0) * (top - f1) / ((f2 - f0) * (f2 - f1)))
    return top, value


def inside(frequency, low, high):
    points = np.flatnonzero((frequency >= low) & (frequency <= high))
    if not len(points):
        raise wrdata.InputError(f"no sweep point from {low / 1e9:g} to {high / 1e9:g} GHz")
    return points


def s11_nulls(frequency, s11, low, high):
    """Local minima of |S11| from low to high: frequencies and depths in dB, lowest frequency first."""
    points = inside(frequency, low, high)

    # find_peaks never reports an end point. Rounding in the written sweep can split a broad minimum
    # in two, so a minimum must lie 0.1 dB below the curve on both sides.
    picks = points[find_peaks(-db(s11[points]), prominence=NULL_PROMINENCE_DB)[0]]

    # |S11| squared is close to a parabola at a null, and its linear interpolation is not.
    power = np.abs(s11) ** 2
    nulls = [vertex(frequency, power, pick) for pick in picks]
    frequencies = np.array([null[0] for null in nulls])
    depths = np.array([10 * np.log10(max(null[1], 10 ** (FLOOR_DB / 10))) for null in nulls])
    return frequencies, depths


def reactance_zeros(frequency, s11, low, high):
    """Frequencies from low to high where Im(Zin) changes sign."""
    points = inside(frequency, low, high)

    # Im(Zin) = 2 Z0 Im(S11) / |1 - S11|^2 has the sign of Im(S11), which is bounded and so
    # interpolates better. Points that are exactly zero are passed over, so a real Zin gives none.
    frequency, part = frequency[points], s11[points].imag
    keep = np.flatnonzero(part != 0)
    frequency, part = frequency[keep], part[keep]
    turns = np.flatnonzero(np.signbit(part[:-1]) != np.signbit(part[1:]))
    share = part[turns] / (part[turns] - part[turns + 1])
    return frequency[turns] + share * (frequency[turns + 1] - frequency[turns])


def peak(frequency, s21, low, high):
    """Frequency of the greatest |S21| from low to high, the lowest one where several are equal.

    A parabola in dB through the greatest sweep point and its neighbours places the peak between
    sweep points. At an end of the span the end point itself is taken.
    """
    points = inside(frequency, low, high)
    level = db(s21)
    top = points[np.argmax(level[points])]
    if top in (points[0], points[-1]):
        return frequency[top]
    return vertex(frequency, level, top)[0]


def stability(network, low=SWEEP[0], high=SWEEP[1]):
    """Least Rollett K from low to high with its frequency, and the greatest |det S| there."""
    inside = (network.f >= low * (1 - 1e-6)) & (network.f <= high * (1 + 1e-6))
    if not np.any(inside):
        raise wrdata.InputError(f"no sweep point from {low / 1e9:g} to {high / 1e9:g} GHz")
    k = network.stability[inside]
    least = int(np.argmin(k))
    delta = np.max(np.abs(np.linalg.det(network.s[inside])))
    return float(k[least]), float(network.f[inside][least]), float(delta)


def design_figures(index, centre, table, network):
    """Printed only: S11 nulls, input reactance zeros and the S21 peak of one band code."""
    band = f"band{index}"
    figures = {}

    frequencies, depths = s11_nulls(network.f, network.s[:, 0, 0], *NULL_SPAN)
    deepest = np.sort(np.argsort(depths, kind="stable")[:SHOWN])
    for number, pick in enumerate(deepest, start=1):
        figures[f"s11_null{number}_{band}_ghz"] = float(frequencies[pick] / 1e9)
        figures[f"s11_null{number}_{band}_db"] = float(depths[pick])
    figures[f"s11_nulls_{band}"] = int(np.count_nonzero(depths < NULL_DEPTH_DB))

    zeros = reactance_zeros(network.f, network.s[:, 0, 0], *NULL_SPAN)
    figures[f"x_zeros_{band}"] = len(zeros)
    figures.update({f"x_zero{number}_{band}_ghz": float(zero / 1e9) for number, zero in enumerate(zeros[:SHOWN], 1)})

    top = peak(network.f, network.s[:, 1, 0], *PEAK_SPAN)
    figures[f"s21_peak_{band}_ghz"] = float(top / 1e9)
    figures[f"s21_peak_{band}_offset_pct"] = float((top - centre) / centre * 100)
    return figures


def plot(path, networks):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=80)
    for (stem, centre, low, high), network in zip(BANDS, networks):
        label = f"{stem} ({centre / 1e9:.3f} GHz)"
        top.plot(network.f / 1e9, db(network.s[:, 1, 0]), label=label)
        bottom.plot(network.f / 1e9, db(network.s[:, 0, 0]), label=label)
        bottom.axvspan(low / 1e9, high / 1e9, alpha=0.1, color=top.lines[-1].get_color())
    top.set_ylabel("|S21| (dB)")
    bottom.set_ylabel("|S11| (dB)")
    bottom.set_xlabel("frequency (GHz)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    top.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def measure(argv=None):
    parser = argparse.ArgumentParser(description="S-parameter figures of the three band codes and power-down.")
    wrdata.folder_argument(parser)
    parser.add_argument("--plot", metavar="FILE.png", help="draw |S21| and |S11| of the three bands")
    args = parser.parse_args(argv)
    folder = wrdata.run_folder(args)

    stems = [band[0] for band in BANDS] + [POWER_DOWN]
    loaded = {stem: load(folder, stem) for stem in stems}

    # BAND FIGURES
    at_centre = {}
    s21_least = []
    s11_worst = []
    for stem, centre, low, high in BANDS:
        table, network = loaded[stem]
        point = resample(table, network, centre).s[0]
        for prefix, (row, column) in ENTRIES.items():
            at_centre[prefix, mhz(centre)] = float(db(point[row, column]))
        dense = resample(table, network, band_grid(table, low, high))
        s21_least.append(float(np.min(db(dense.s[:, 1, 0]))))
        s11_worst.append(float(np.max(db(dense.s[:, 0, 0]))))

    names = [mhz(band[1]) for band in BANDS]
    figures = {f"s21_{name}_db": at_centre["s21", name] for name in names}
    figures["s21_min_db"] = min(at_centre["s21", name] for name in names)
    figures.update({f"s21_band{index}_db": value for index, value in enumerate(s21_least)})
    figures.update({f"s11_band{index}_db": value for index, value in enumerate(s11_worst)})

    # STABILITY
    k_least = []
    delta_greatest = []
    for stem in stems:
        k, _, delta = stability(loaded[stem][1])
        k_least.append(k)
        delta_greatest.append(delta)
    figures["k_min"] = float(min(k_least))
    if not np.isfinite(figures["k_min"]):
        raise wrdata.InputError("Rollett K is infinite at every point (S12*S21 = 0 throughout)")
    figures["delta_max"] = float(max(delta_greatest))

    for prefix in ("s22", "s11"):
        figures.update({f"{prefix}_{name}_db": at_centre[prefix, name] for name in names})

    # NULLS, REACTANCE ZEROS AND PEAKS
    for index, (stem, centre, low, high) in enumerate(BANDS):
        figures.update(design_figures(index, centre, *loaded[stem]))

    # OUTPUTS
    try:
        for stem in stems:
            loaded[stem][1].write_touchstone(filename=stem, dir=str(folder))
        if args.plot:
            plot(args.plot, [loaded[band[0]][1] for band in BANDS])
    except OSError as error:
        raise wrdata.InputError(f"cannot write output: {error}")

    return figures


def main(argv=None):
    return wrdata.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
