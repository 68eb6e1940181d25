import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

BANDS = [  # file stem, centre (Hz)
    ("noise_band0", 3.432e9),
    ("noise_band1", 3.960e9),
    ("noise_band2", 4.488e9),
]
COLUMNS = {"inoise_spectrum": wrdata.REAL}
OPTIONAL = {"onoise_spectrum": wrdata.REAL}


def positive(text):
    value = float(text)
    if not np.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def measure(argv=None):
    parser = argparse.ArgumentParser(
        description="Noise figure at the three band centres from .noise runs with a noiseless source resistor.")
    wrdata.folder_argument(parser)
    parser.add_argument("--rs", type=positive, default=50.0, help="source resistance in ohm (default 50)")
    parser.add_argument("--t0", type=positive, default=290.0, help="reference temperature in K (default 290)")
    args = parser.parse_args(argv)
    folder = wrdata.run_folder(args)

    # The source resistor is noiseless in the bench, so inoise_spectrum is the amplifier's
    # own input-referred noise, and the source's 4 k T0 Rs is added here.
    source_density = 4 * BOLTZMANN * args.t0 * args.rs
    figures = {}
    for stem, centre in BANDS:
        table = wrdata.read(folder / f"{stem}.txt", "frequency", COLUMNS, OPTIONAL, min_rows=1)
        table.require_span(centre, centre, f"the band centre {centre / 1e9:.3f} GHz")
        density = table["inoise_spectrum"]
        if (density <= 0).any():
            table.fail("inoise_spectrum is not positive everywhere")

        power = np.interp(table.clip(centre), table.scale, density ** 2)
        figures[f"nf_{round(centre / 1e6)}_db"] = float(10 * np.log10(1 + power / source_density))

    figures["nf_max_db"] = max(figures.values())
    return figures


def main(argv=None):
    return wrdata.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
