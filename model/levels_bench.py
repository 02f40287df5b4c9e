# ------------------------------------------------------------------------------
# levels_bench.py    Sixteen levels through transistors and the model
# ------------------------------------------------------------------------------
"""Command of the levels bench: the whole circuit, then the model on its inputs."""

import shutil
import sys

import numpy as np

from measure import levels
from measure.waveform import MeasureError, read_table
from model import parameters
from model.nitsar_model import convert, level
from model.spice import ROOT, Corner, SimulationError

LEVELS = 16
COSIM = ROOT / "build" / "rtl" / "nitsar_cosim.vvp"
CIRCUIT_INCLUDE = ".include ../circuit/"
SUPPLY_PARAMETERS = ".param vdd=1.2 vref=0.8"


def whole_circuit_lines(cosim):
    """tb/whole_circuit.spice without its circuit includes and its own supply values.

    The cell netlist and the header replace both, and d_cosim loads a copy of
    the logic in the run folder by a relative name, because ngspice lowers
    the case of sim_args and an absolute path with capitals is not found.
    """
    kept, dropped = [], 0
    for line in (ROOT / "tb" / "whole_circuit.spice").read_text().splitlines():
        if line.startswith(CIRCUIT_INCLUDE) or line.strip() == SUPPLY_PARAMETERS:
            dropped += 1
            continue
        kept.append(line.replace("$ROOT/build/rtl/nitsar_cosim.vvp", f"./{cosim.name}"))
    if cosim.name != cosim.name.lower():
        raise SimulationError(f"{cosim.name}: d_cosim would look for it in lower case")
    if dropped != 7 or not any(f'"./{cosim.name}"' in line for line in kept):
        raise SimulationError("tb/whole_circuit.spice: circuit includes, supply values or d_cosim path not as expected")
    return kept


def levels_deck(corner, source=ROOT / "tb" / "levels.spice"):
    if not COSIM.is_file():
        raise SimulationError(f"{COSIM}: no logic for d_cosim (make build)")
    cosim = corner.directory / "nitsar_cosim.vvp"
    shutil.copyfile(COSIM, cosim)
    body = []
    found = 0
    for line in source.read_text().splitlines()[1:]:
        if line.strip() == ".include whole_circuit.spice":
            body += whole_circuit_lines(cosim)
            found += 1
        else:
            body.append(line)
    if found != 1:
        raise SimulationError("tb/levels.spice: no include of whole_circuit.spice")
    path = corner.directory / "levels_body.spice"
    path.write_text("Nitsar levels testbench\n" + "\n".join(body) + "\n")
    return corner.deck(path, "levels.spice", top_level=True)


def main():
    try:
        corner = Corner()
        deck = levels_deck(corner)
        _, used = corner.run(deck, ["levels.txt"])
        print(f"levels: whole-circuit run {used:.1f} CPU-s", file=sys.stderr)
        table = read_table(corner.directory / "levels.txt")
        figures = levels.report(table, corner.vdd, LEVELS)
        inputs = np.array([one["input_v"] for one in levels.conversions(table, corner.vdd)])
        transistor = np.array([figures[f"code_{index:02d}"] for index in range(1, LEVELS + 1)])

        if corner.sample:
            print("levels: mismatch sample, so the model is not run; its agreement is judged at the corners",
                  file=sys.stderr)
        else:
            params, model_figures = parameters.measure(corner, blocks=("frontend_fast", "memory"))
            codes, _ = convert(inputs, params.silent())
            unquantised = level(inputs, params)
            misses, distances = levels.model_misses(unquantised, transistor)
            record = ["input_v,code,model_code,model_level,miss_distance_lsb"]
            record += [f"{value:.6f},{code},{model},{place:.3f},{distance:.3f}"
                       for value, code, model, place, distance in zip(inputs, transistor, codes, unquantised, distances)]
            (corner.directory / "codes.csv").write_text("\n".join(record) + "\n")
            for index, code in enumerate(codes, start=1):
                figures[f"model_code_{index:02d}"] = int(code)
            figures["model_error_lsb"] = int(np.max(np.abs(codes - transistor)))
            figures["model_misses"] = misses
            figures["model_miss_distance_lsb"] = float(np.max(distances))
            for name in ("gain", "offset_lsb", "comparator_memory_lsb", "comparator_threshold_lsb"):
                figures[f"model_{name}"] = model_figures[name]
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1

    print(f"levels: corner {corner.name}, all runs {corner.cpu_seconds:.1f} CPU-s", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
