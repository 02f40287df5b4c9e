# ------------------------------------------------------------------------------
# parameters.py    Model parameters from block simulations at one corner
# ------------------------------------------------------------------------------
"""Block runs at the corner of the signoff run, and the model parameters they give."""

import re
from dataclasses import replace

import numpy as np

from measure import memory
from measure.spectrum import read_samples
from measure.waveform import MeasureError, crossings, value_at
from model.nitsar_model import BITS, BOLTZMANN, Parameters, shaped
from model.spice import ROOT, SimulationError, mismatch_header

LEVEL_CODES = (496, 15)
SLOW_SCALE = 4
SWITCH_CYCLES = 31
SWITCH_COUNT = 64
SWITCH_AMPLITUDE = 0.8
HARMONICS = (2, 3, 4, 5)
MISMATCH_UNITS = 256
MISMATCH_SEED = 11
MEMORY_DECK = "tb/comparator_memory.spice"
MEMORY_SEARCHES = ("large_positive", "large_negative")
MEMORY_STEPS = 8

# The residue is read where the comparator's internal clock reaches a tenth
# of AVDD, before its kickback. Integration ends when the X nodes have fallen
# about one NMOS threshold, as the cross-coupled pair starts to conduct.
EDGE_LEVEL = 0.1
INTEGRATION_DROP = 0.35


# ==============================================================================
# Netlist reading
# ==============================================================================

def subcircuit(netlist_text, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.split("$")[0].strip())
    raise SimulationError(f"no subcircuit {name} in the cell netlist")


def unit_size(netlist_text):
    """Width and length of the DAC's units on TOP; they must all match.

    An extracted array also holds ring dummies with both plates on VSS, which
    are left out. Its units carry no mm_ok, which unit_sigma sets itself.
    """
    sizes = set()
    for line in subcircuit(netlist_text, "nitsar_dac"):
        words = line.split()
        if len(words) > 3 and words[3].lower() == "cap_cmim" and words[1].upper() == "TOP":
            values = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            sizes.add((values.get("w"), values.get("l")))
    if len(sizes) != 1 or None in next(iter(sizes)):
        raise SimulationError(f"the DAC's units are not of one size: {sorted(sizes, key=str)}")
    return next(iter(sizes))


def input_pair(netlist_text):
    """The comparator's input pair and its tail device, renamed for the noise bench.

    An extracted netlist holds one device a finger, with drain and source in
    either order, so the tail is the net that every input device shares.
    Shorted dummies are left out.
    """
    devices = [line.split() for line in subcircuit(netlist_text, "nitsar_comparator")]
    devices = [words for words in devices if len(words) > 5 and "mos" in words[5].lower()]
    pair = [words for words in devices if words[2].upper() in ("INP", "INN")]
    if not pair or {words[2].upper() for words in pair} != {"INP", "INN"}:
        raise SimulationError("no comparator input pair on INP and INN")
    shared = set.intersection(*({words[1].upper(), words[3].upper()} for words in pair))
    if len(shared) != 1:
        raise SimulationError("the comparator's input devices share no tail node")
    tail = shared.pop()
    drains = {}
    for words in pair:
        drain = ({words[1].upper(), words[3].upper()} - {tail}).pop() if words[1] != words[3] else tail
        drains.setdefault(words[2].upper(), set()).add(drain)
    if any(len(nets) != 1 or tail in nets for nets in drains.values()):
        raise SimulationError(f"the comparator's input devices have drains {drains}")
    tail_devices = [words for words in devices if words not in pair and words[1] != words[3]
                    and tail in (words[1].upper(), words[3].upper())]
    if not tail_devices:
        raise SimulationError(f"no tail device on {tail}")
    rename = {"INP": "PINP", "INN": "PINN", tail: "PTAIL", "VSS": "0",
              drains["INP"].pop(): "PXA", drains["INN"].pop(): "PXB"}
    for words in tail_devices:
        rename[words[2].upper()] = "PCLK"
    lines = []
    for words in pair + tail_devices:
        nets = [rename.get(net.upper(), "P_" + net) for net in words[1:5]]
        lines.append(" ".join([f"{words[0]}_PAIR", *nets, *words[5:]]))
    return "\n".join(lines) + "\n"


# ==============================================================================
# Tables
# ==============================================================================

def appended_tables(path):
    """Tables that ngspice appended to one file, each under its vector names."""
    tables, names, rows = [], None, []
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "time":
            if names:
                tables.append((names, rows))
            names, rows = [word.lower() for word in words], []
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if names is None or len(values) != len(names):
            raise MeasureError(f"{path}:{number}: row does not match its vector names")
        rows.append(values)
    if names:
        tables.append((names, rows))
    result = []
    for names, rows in tables:
        data = np.array(rows)
        if len(data) < 2 or not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
            raise MeasureError(f"{path}: a table is short, not finite or not increasing in time")
        result.append({name: data[:, index] for index, name in enumerate(names)})
    return result


def ascii_raw(path):
    """Vectors of a one-point ascii rawfile as complex numbers, by lower-case name."""
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ascii rawfile") from None
    words = " ".join(lines[values_at:]).split()
    if len(words) < count + 1:
        raise MeasureError(f"{path}: {len(words) - 1} values for {count} vectors")
    values = {}
    for name, word in zip(names, words[1:count + 1]):
        real, imaginary = (float(part) for part in word.split(","))
        values[name] = complex(real, imaginary)
    return values


# ==============================================================================
# Switch harmonics
# ==============================================================================

def harmonic_shares(values, cycles, orders=HARMONICS):
    """Signed share of the fundamental of each harmonic in a coherent record.

    The sign is that of the harmonic's in-phase part against the fundamental,
    and the size is its whole amplitude, so the harmonic keeps its power.
    """
    values = np.asarray(values, float)
    count = len(values)
    spectrum = np.fft.fft(values - values.mean())
    fundamental = spectrum[cycles]
    if abs(fundamental) < 1e-12:
        raise MeasureError("no fundamental in the record")
    shares = []
    for order in orders:
        harmonic = spectrum[(order * cycles) % count]
        phase = np.angle(harmonic) - order * np.angle(fundamental)
        sign = 1.0 if np.cos(phase) >= 0 else -1.0
        shares.append(sign * abs(harmonic) / abs(fundamental))
    return tuple(shares)


def switch_harmonics(corner):
    deck = corner.deck("tb/model_switch.spice", "switch.spice")
    corner.run(deck, ["samples.txt"])
    times, values = read_samples(corner.directory / "samples.txt")
    if len(values) != SWITCH_COUNT:
        raise MeasureError(f"{len(values)} held values, expected {SWITCH_COUNT}")
    return harmonic_shares(values, SWITCH_CYCLES)


# ==============================================================================
# DAC unit mismatch
# ==============================================================================

def unit_sigma(corner):
    """Relative sigma of separate DAC units, fixed seed, corner's mismatch library."""
    width, length = unit_size(corner.netlist.read_text())
    lines = []
    for index in range(MISMATCH_UNITS):
        lines.append(f"VU{index} DRIVE U{index} 0")
        lines.append(f"XU{index} U{index} 0 cap_cmim w={width} l={length} mm_ok=1")
    (corner.directory / "units.spice").write_text("\n".join(lines) + "\n")
    header = mismatch_header(corner, MISMATCH_SEED)
    deck = corner.deck("tb/model_mismatch.spice", "mismatch.spice", header=header)
    corner.run(deck, ["units.raw"])
    vectors = ascii_raw(corner.directory / "units.raw")
    currents = []
    for index in range(MISMATCH_UNITS):
        name = f"i(vu{index})" if f"i(vu{index})" in vectors else f"vu{index}#branch"
        if name not in vectors:
            raise MeasureError(f"units.raw has no current of unit {index}")
        currents.append(abs(vectors[name]))
    currents = np.array(currents)
    if np.ptp(currents) <= 0:
        raise MeasureError("the units drew no mismatch")
    return float(np.std(currents, ddof=1) / np.mean(currents))


# ==============================================================================
# Top-plate capacitance and comparator noise
# ==============================================================================

def noise_density(corner):
    """Top-plate capacitance (F) and input noise density of the pair (V/rtHz)."""
    (corner.directory / "pair.spice").write_text(input_pair(corner.netlist.read_text()))
    deck = corner.deck("tb/model_noise.spice", "noise.spice")
    log, _ = corner.run(deck, ["noise.txt"])
    found = re.search(r"top_cap_f = (\S+)", log)
    if not found:
        raise MeasureError("noise.log: no top_cap_f")
    top_cap = float(found.group(1))
    table = np.loadtxt(corner.directory / "noise.txt", skiprows=1)
    band = (table[:, 0] >= 10e6) & (table[:, 0] <= 1e9)
    if not band.any() or not np.all(np.isfinite(table[band, 1])) or np.any(table[band, 1] <= 0):
        raise MeasureError("noise.txt: no positive input noise from 10 MHz to 1 GHz")
    return top_cap, float(np.median(table[band, 1]))


# ==============================================================================
# Comparator threshold and memory
# ==============================================================================

def memory_deck(corner):
    """The comparator_memory deck, cut to the two large-residue searches.

    Eight bisection steps over the bench's 4 LSB resolve each threshold to
    0.016 LSB in 16 runs, against 36 runs for the bench. The span is kept,
    because the second residue sits up to 0.9 LSB from the bench's rlsb. The
    deck's own circuit includes are dropped, because the corner's cell
    netlist holds the blocks.
    """
    text = (ROOT / MEMORY_DECK).read_text()
    lines = text.splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(".include ../circuit/")]
    if len(lines) - len(kept) != 4:
        raise SimulationError(f"{MEMORY_DECK}: {len(lines) - len(kept)} circuit includes, 4 expected")
    text = "".join(kept)
    for old, new in (("let searches = 4\n", f"let searches = {len(MEMORY_SEARCHES)}\n"),
                     ("let steps = 9\n", f"let steps = {MEMORY_STEPS}\n")):
        if text.count(old) != 1:
            raise SimulationError(f"{MEMORY_DECK}: no line {old.strip()}")
        text = text.replace(old, new)
    template = corner.directory / "memory_short.spice"
    template.write_text(text)
    return corner.deck(template, "memory.spice")


def comparator_memory(corner):
    """Threshold shift after a decision of 1 on the group 7 step, and the mean threshold, volts."""
    corner.run(memory_deck(corner), ["memory.txt"])
    tables = memory.read_runs(corner.directory / "memory.txt")
    values, _ = memory.thresholds(tables, corner.vdd, MEMORY_SEARCHES)
    shift, mean = memory.signed_shift(values, "large")
    return shift * memory.LSB, mean * memory.LSB


# ==============================================================================
# Front end: gain, offset, settling and integration time
# ==============================================================================

def ideal_path(code, vref):
    """Decisions D8 to D0 and the ideal DAC sum before each decision, volts."""
    decisions = [(code >> bit) & 1 for bit in range(BITS - 1, -1, -1)]
    lsb = vref / 256
    sums, total, steps = [0.0], 0.0, []
    for index, decision in enumerate(decisions[:-1]):
        size = 2 ** (BITS - 2 - index) * lsb
        step = -size if decision else size
        steps.append(step)
        total -= step
        sums.append(total)
    return decisions, np.array(sums), np.array(steps)


def edges(table, vdd, after):
    """Times at which the comparator's internal clock starts to rise, and ends of integration."""
    time = table["time"]
    clock = table["v(xcomp.clki)"]
    starts = crossings(time, clock, EDGE_LEVEL * vdd, "rise")
    middles = crossings(time, clock, vdd / 2, "rise")
    starts, middles = starts[starts > after], middles[middles > after]
    if len(starts) != BITS or len(middles) != BITS:
        raise MeasureError(f"{len(starts)} comparator clock edges after the sampling edge, {BITS} expected")
    common = (table["v(xcomp.xa)"] + table["v(xcomp.xb)"]) / 2
    integration = []
    for middle in middles:
        falls = crossings(time, common, vdd - INTEGRATION_DROP, "fall")
        later = falls[falls > middle]
        if not len(later):
            raise MeasureError(f"the comparator does not integrate after {middle * 1e9:.2f} ns")
        integration.append(later[0] - middle)
    return starts, np.array(integration)


def worst_signed(values):
    """Per column, the value of largest magnitude with its sign; a tie takes the larger."""
    result = []
    for column in np.atleast_2d(np.asarray(values, float)).T:
        magnitude = np.abs(column).max()
        result.append(column[np.abs(column) == magnitude].max())
    return np.array(result)


def frontend(corner, params, slow=True):
    """Input gain, DAC gain, offset, per-step settling and integration time.

    Without the slow runs the gains and offset are fitted to the residues at
    the normal clock, and no settling is reported.
    """
    template = "tb/model_frontend.spice"
    if not slow:
        text = (ROOT / template).read_text()
        if text.count(".param slow  = 1\n") != 1:
            raise SimulationError(f"{template}: no line .param slow  = 1")
        template = corner.directory / "frontend_fast.spice"
        template.write_text(text.replace(".param slow  = 1\n", ".param slow  = 0\n"))
    deck = corner.deck(template, "frontend.spice")
    corner.run(deck, ["frontend.txt"])
    tables = appended_tables(corner.directory / "frontend.txt")
    scales = (1, SLOW_SCALE) if slow else (1,)
    settled_scale = scales[-1]
    expected = [(code, scale) for code in LEVEL_CODES for scale in scales]
    if len(tables) != len(expected):
        raise MeasureError(f"frontend.txt holds {len(tables)} runs, {len(expected)} expected")

    lsb = corner.vref / 256
    residues, integration = {}, []
    for (code, scale), table in zip(expected, tables):
        sampled = crossings(table["time"], table["v(ck_sample)"], corner.vdd / 2, "fall")
        if len(sampled) != 1:
            raise MeasureError(f"code {code}: {len(sampled)} sampling edges, 1 expected")
        starts, integrating = edges(table, corner.vdd, sampled[0])
        difference = table["v(topp)"] - table["v(topn)"]
        residues[code, scale] = value_at(table["time"], difference, starts)
        if scale == 1:
            integration.extend(integrating)

    # settled residues: input_gain * input + offset - dac_gain * ideal sum
    rows, targets = [], []
    for code in LEVEL_CODES:
        vin = (code - 255.5) * lsb
        held = float(np.asarray(shaped(vin, params)))
        _, sums, _ = ideal_path(code, corner.vref)
        for total, residue in zip(sums, residues[code, settled_scale]):
            rows.append([held, 1.0, -total])
            targets.append(residue)
    (input_gain, offset, dac_gain), *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    fit_error = np.array(targets) - np.array(rows) @ np.array([input_gain, offset, dac_gain])

    # shortfall of each step at the next edge, positive while incomplete
    shortfalls = []
    for code in LEVEL_CODES:
        _, _, steps = ideal_path(code, corner.vref)
        late = residues[code, 1][1:] - residues[code, settled_scale][1:]
        shortfalls.append(-late * np.sign(steps) / lsb)
    settling = worst_signed(np.array(shortfalls)) if slow else np.zeros(BITS - 1)

    return {
        "input_gain": float(input_gain),
        "dac_gain": float(dac_gain),
        "offset": float(offset),
        "settling_lsb": tuple(float(value) for value in settling),
        "fit_lsb": float(np.max(np.abs(fit_error)) / lsb),
        "integration_s": float(np.median(integration)),
    }


# ==============================================================================
# All parameters
# ==============================================================================

def measure(corner, blocks=("switch", "mismatch", "noise", "frontend", "memory")):
    """Parameters of the corner and the figures that report them.

    blocks names the runs to make; a parameter whose run is left out keeps
    its ideal value and is not reported. "frontend_fast" converts the two
    levels at the normal clock only.
    """
    params = Parameters.ideal(vref=corner.vref)
    figures = {}

    if "switch" in blocks:
        shares = switch_harmonics(corner)
        params = replace(params, harmonics=shares, fit_amplitude=SWITCH_AMPLITUDE)
        for order, share in zip(HARMONICS, shares):
            figures[f"hd{order}_dbc"] = 20 * np.log10(abs(share))

    if "mismatch" in blocks:
        sigma = unit_sigma(corner)
        figures["unit_sigma_pct"] = sigma * 100
        params = params.with_mismatch(sigma, MISMATCH_SEED)

    if "frontend" in blocks or "frontend_fast" in blocks:
        front = frontend(corner, params, slow="frontend" in blocks)
        params = replace(params, input_gain=front["input_gain"], dac_gain=front["dac_gain"],
                         offset=front["offset"], settling_lsb=front["settling_lsb"])
        figures["input_gain"] = front["input_gain"]
        figures["dac_gain"] = front["dac_gain"]
        figures["gain"] = front["input_gain"] / front["dac_gain"]
        # Cp/Ct with the fixed dummy unit counted in Cp, as the range budget does
        figures["cp_ct_pct"] = (1 / front["dac_gain"] - 1) * 100
        figures["offset_lsb"] = front["offset"] / params.lsb
        figures["frontend_fit_lsb"] = front["fit_lsb"]
        if "frontend" in blocks:
            for index, value in enumerate(front["settling_lsb"]):
                figures[f"settling_d{BITS - 1 - index}_lsb"] = value
            figures["settling_max_lsb"] = max(abs(value) for value in front["settling_lsb"])

    if "memory" in blocks:
        shift, mean = comparator_memory(corner)
        params = replace(params, comparator_memory=float(shift), comparator_offset=float(-mean))
        figures["comparator_memory_lsb"] = shift / params.lsb
        figures["comparator_threshold_lsb"] = mean / params.lsb

    if "noise" in blocks:
        top_cap, density = noise_density(corner)
        ktc = np.sqrt(2 * BOLTZMANN * (corner.temp + 273.15) / top_cap)
        figures["top_cap_ff"] = top_cap * 1e15
        figures["ktc_noise_uv"] = ktc * 1e6
        params = replace(params, ktc_noise=float(ktc))
        # White input noise integrated over a time T has a noise bandwidth of
        # 1/(2T). An estimate only, since ngspice has no periodic noise.
        if "frontend" in blocks or "frontend_fast" in blocks:
            integration = front["integration_s"]
            comparator = density / np.sqrt(2 * integration)
            figures["comparator_density_nv"] = density * 1e9
            figures["comparator_integration_ps"] = integration * 1e12
            figures["comparator_noise_estimate_uv"] = comparator * 1e6
            params = replace(params, comparator_noise=float(comparator))

    return params, figures
