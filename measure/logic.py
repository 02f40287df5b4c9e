# ------------------------------------------------------------------------------
# logic.py    Vectors and Icarus run of the logic testbench
# ------------------------------------------------------------------------------
"""Draw the logic testbench's vectors, simulate it and print its figures."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.nitsar_model import Parameters, convert

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "nitsar_logic_tb.sv"
RTL = [ROOT / "rtl" / "nitsar_sar_core.sv", ROOT / "rtl" / "nitsar_sar.sv"]
KIT_VERILOG = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"
KIT_FILES = ["sg13g2_udp.v", "sg13g2_stdcell.v"]

VREF = 0.8
LSB = 2 * VREF / 512
FULL_HALF = 511
PERIOD_PS = 100000
SKEW_PS = 500
FIRST_RELEASE_PS = 60000
FIGURES = ("failures", "conversions", "reset_unknowns")

# clearance of reset edges from clock edges, ps
CLOCK_CLEARANCE = 300
SAMPLE_CLEARANCE = 800

# draw
SINGLE, REPEATED, LOW_END, HIGH_END = range(4)
KIND_SHARES = [0.6, 0.25, 0.075, 0.075]
RESET_SHARE = 0.06
RESET_LENGTH_PS = (2000, 40000)


class LogicError(Exception):
    pass


def code_input(code):
    """Input in half LSB at the middle of a code, so that no decision ties."""
    return 2 * np.asarray(code) - FULL_HALF


def model_codes(vin_half):
    codes, _ = convert(np.asarray(vin_half) * LSB / 2, Parameters.ideal(vref=VREF))
    return np.asarray(codes, int)


# ==============================================================================
# Draw
# ==============================================================================

def draw_inputs(rng, periods):
    """Inputs in half LSB: single codes, runs of one code, and both ends."""
    inputs = []
    while len(inputs) < periods:
        kind = rng.choice(4, p=KIND_SHARES)
        if kind == SINGLE:
            inputs.append(code_input(rng.integers(0, 512)))
        elif kind == REPEATED:
            inputs += [code_input(rng.integers(0, 512))] * int(rng.integers(2, 7))
        else:
            beyond = 2 * int(rng.integers(0, 41))
            inputs.append(-FULL_HALF - beyond if kind == LOW_END else FULL_HALF + beyond)
    return np.array(inputs[:periods], int)


def draw_skews(rng, periods):
    """CK_SAMPLE early and late against CLK falling, in stretches of 8 to 40 periods."""
    skews = []
    sign = rng.choice([-1, 1])
    while len(skews) < periods:
        skews += [sign * SKEW_PS] * int(rng.integers(8, 41))
        sign = -sign
    return np.array(skews[:periods], int)


def clear_of_clocks(time_ps):
    """True away from every CLK edge, and from the CK_SAMPLE edges beside falling ones."""
    phase = time_ps % PERIOD_PS
    edges = np.array([(edge * PERIOD_PS) // 24 for edge in range(25)])
    near = np.abs(phase - edges)
    return near.min() >= CLOCK_CLEARANCE and near[::2].min() >= SAMPLE_CLEARANCE


def draw_resets(rng, periods):
    """Reset start within its period and length, ps, 0 for none.

    Resets never overlap and keep clear of every clock edge, so that no
    event of the testbench races an edge. Period 1 holds the case of a reset
    40 ns after the sampling edge, released 20 ns later while CK_SAMPLE is low.
    """
    starts = np.zeros(periods, int)
    lengths = np.zeros(periods, int)
    free_from = FIRST_RELEASE_PS
    for period in range(periods):
        if period == 1:
            start, length = 40000, 20000
        elif rng.random() < RESET_SHARE:
            start = int(rng.integers(0, PERIOD_PS))
            length = int(rng.integers(*RESET_LENGTH_PS))
        else:
            continue
        origin = (period + 1) * PERIOD_PS
        while not clear_of_clocks(origin + start):
            start += 250
        while not clear_of_clocks(origin + start + length):
            length += 250
        if start >= PERIOD_PS or origin + start < free_from + 5000:
            continue
        starts[period], lengths[period] = start, length
        free_from = origin + start + length
    return starts, lengths


def vectors(periods, seed):
    rng = np.random.default_rng(seed)
    inputs = draw_inputs(rng, periods)
    skews = draw_skews(rng, periods)
    starts, lengths = draw_resets(rng, periods)
    return {
        "vin_half": inputs,
        "code": model_codes(inputs),
        "skew": skews,
        "reset_at": starts,
        "reset_length": lengths,
    }


def write_vectors(path, table, release_ps=FIRST_RELEASE_PS):
    columns = ["vin_half", "code", "skew", "reset_at", "reset_length"]
    rows = np.column_stack([table[name] for name in columns])
    with open(path, "w") as file:
        file.write(f"{len(rows)} {release_ps}\n")
        for row in rows:
            file.write(" ".join(str(int(value)) for value in row) + "\n")


# ==============================================================================
# Simulation
# ==============================================================================

def kit_files():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicError("PDK_ROOT is not set, so the kit's clock gate can't be read")
    files = [Path(pdk) / KIT_VERILOG / name for name in KIT_FILES]
    for file in files:
        if not file.is_file():
            raise LogicError(f"kit Verilog {file} is missing")
    return files


def figures(text):
    """The testbench's figures, each printed exactly once as 'name = integer'."""
    found = {}
    for line in text.splitlines():
        name, sign, value = line.partition(" = ")
        if sign and name in FIGURES:
            if name in found:
                raise LogicError(f"{name} printed twice")
            try:
                found[name] = int(value)
            except ValueError:
                raise LogicError(f"{name} is not an integer: {value!r}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LogicError("testbench printed no " + ", ".join(missing))
    return found


def simulate(vectors_path, directory, rtl=RTL):
    """Compile and run the testbench in Icarus; its printout and figures."""
    directory = Path(directory).resolve()
    vectors_path = Path(vectors_path).resolve()
    if not vectors_path.is_file():
        raise LogicError(f"vector file {vectors_path} is missing")
    compiled = directory / "nitsar_logic_tb.vvp"

    # The kit's cell file draws Icarus 'sorry' notes on the specify blocks of
    # other cells, so its compile log is kept apart from the printout.
    sources = [BENCH, *rtl, *kit_files()]
    command = ["iverilog", "-g2012", "-o", str(compiled), "-s", "nitsar_logic_tb", *map(str, sources)]
    compile_run = subprocess.run(command, capture_output=True, text=True)
    (directory / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not compiled.is_file():
        raise LogicError(f"iverilog failed, see {directory / 'compile.log'}")

    run = subprocess.run(["vvp", "-n", str(compiled), f"+vectors={vectors_path}"],
                         capture_output=True, text=True, cwd=directory)
    text = run.stdout + run.stderr
    if run.returncode != 0:
        raise LogicError(f"vvp ended with status {run.returncode}:\n{text}")
    return text, figures(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory", help="run folder, $SIGNOFF_DIR")
    parser.add_argument("--periods", type=int, default=1200)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--vectors", help="existing vector file in place of a draw")
    args = parser.parse_args(argv)

    directory = Path(args.directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = args.vectors
    if path is None:
        path = directory / "logic_vectors.txt"
        write_vectors(path, vectors(args.periods, args.seed))
    try:
        text, _ = simulate(path, directory)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
