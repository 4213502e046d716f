# ==============================================================================
# noisefigure.py    Noise figure from the input-referred noise spectrum
# ==============================================================================

import argparse
import math
import sys

import numpy as np

from gomin.wrdata import PostError, failure_message, positive, read_wrdata

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
FREQUENCY_TOLERANCE = 0.01


def noise_factor(inoise, source_ohm):
    # The source resistor is noiseless in the bench, so its 290 K noise is added here.
    return 1 + inoise ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * source_ohm)


def noise_figure_db(frequency, inoise, source_ohm, target):
    nearest = int(np.argmin(abs(frequency - target)))
    if abs(frequency[nearest] - target) > FREQUENCY_TOLERANCE * target:
        raise PostError(f"no frequency point within 1% of {target:.6g} Hz "
                        f"(nearest {frequency[nearest]:.6g} Hz)")
    if inoise[nearest] < 0:
        raise PostError(f"inoise_spectrum is negative at "
                        f"{frequency[nearest]:.6g} Hz")
    return 10 * math.log10(noise_factor(inoise[nearest], source_ohm))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gomin.noisefigure",
                                     description="Noise figure of the noise bench")
    parser.add_argument("file")
    parser.add_argument("--source-ohm", type=positive, default=50.0)
    parser.add_argument("--frequency", type=positive, default=2.44e9)
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.file, ["frequency", "inoise_spectrum"])
        nf_db = noise_figure_db(data["frequency"], data["inoise_spectrum"],
                                args.source_ohm, args.frequency)
    except PostError as error:
        print(failure_message("gomin.noisefigure", args.file, error), file=sys.stderr)
        return 1

    print(f"nf_db = {nf_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
