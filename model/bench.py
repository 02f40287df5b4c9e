# ------------------------------------------------------------------------------
# bench.py    Model SNDR with parameters from block runs
# ------------------------------------------------------------------------------
"""Command of the model bench: block runs at the corner, then a model sine."""

import sys

import numpy as np

from measure import dynamic
from measure.waveform import MeasureError
from model import parameters
from model.nitsar_model import BITS, convert
from model.spice import Corner, SimulationError

RATE = 10e6
COUNT = 4096
CYCLES = 2003
LEVEL_DBFS = -0.5
PHASE = 0.3
NOISE_SEED = 7
FULL_SCALE_CODES = 2 ** (BITS - 1)


def sine(params):
    index = np.arange(COUNT)
    amplitude = params.vref * 10 ** (LEVEL_DBFS / 20)
    return amplitude * np.sin(2 * np.pi * CYCLES * index / COUNT + PHASE)


def main():
    try:
        corner = Corner()
        params, figures = parameters.measure(corner)

        codes, _ = convert(sine(params), params, rng=np.random.default_rng(NOISE_SEED))
        record = corner.directory / "codes.txt"
        record.write_text("".join(f"{code}\n" for code in codes))
        codes = dynamic.read_codes(record, COUNT)

        sndr = dynamic.sndr_dbfs(codes, CYCLES, FULL_SCALE_CODES)
        figures = {
            "sndr_dbfs": sndr,
            "sfdr_dbc": dynamic.sfdr_dbc(codes, CYCLES),
            "enob": dynamic.enob(sndr),
            "signal_dbfs": dynamic.signal_dbfs(codes, CYCLES, FULL_SCALE_CODES),
            "input_mhz": CYCLES / COUNT * RATE / 1e6,
            **figures,
        }

        power = dynamic.powers(codes - codes.mean())
        level = 10 * np.log10(np.maximum(power, 1e-30) / (FULL_SCALE_CODES**2 / 2))
        frequency = np.arange(len(power)) / COUNT * RATE
        with open(corner.directory / "spectrum.csv", "w") as stream:
            stream.write("frequency_hz,dbfs\n")
            for hertz, dbfs in zip(frequency[1:], level[1:]):
                stream.write(f"{hertz:.1f},{dbfs:.2f}\n")
    except (SimulationError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model: corner {corner.name}, block runs used {corner.cpu_seconds:.1f} CPU-s", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
