# ------------------------------------------------------------------------------
# nitsar_model.py    Behavioural model of the Nitsar conversion
# ------------------------------------------------------------------------------
"""Sampled input, nine DAC decisions and the offset-binary code."""

from dataclasses import dataclass, replace

import numpy as np

BITS = 9
GROUPS = 7
UNITS = 256
BOLTZMANN = 1.380649e-23


def bottom_units():
    """Units on B0 to B14 of one side: L0, then halves A and B of groups 1 to 7."""
    units = [1]
    for group in range(1, GROUPS + 1):
        units += [2 ** (group - 1)] * 2
    return np.array(units, float)


def unit_draw(sigma, seed):
    """Capacitance of B0 to B14 and of the whole side in units, both sides.

    Every unit of the 256 draws its own value, the dummy included.
    """
    rng = np.random.default_rng(seed)
    sides = []
    for _ in range(2):
        values = 1 + sigma * rng.standard_normal(UNITS)
        edges = np.concatenate([[0], np.cumsum(bottom_units())]).astype(int)
        nets = np.array([values[start:end].sum() for start, end in zip(edges[:-1], edges[1:])])
        sides.append((nets, values.sum()))
    return sides


@dataclass(frozen=True)
class Parameters:
    vref: float = 0.8

    # held value: input_gain * (input + harmonics) + offset, volts
    input_gain: float = 1.0
    offset: float = 0.0
    harmonics: tuple = ()
    fit_amplitude: float = 0.8
    ktc_noise: float = 0.0

    # DAC: units per bottom net and side, steps scaled by dac_gain, and the
    # part of each step (D8 first) still missing at the next decision
    dac_gain: float = 1.0
    nets_p: tuple = tuple(bottom_units())
    nets_n: tuple = tuple(bottom_units())
    total_p: float = float(UNITS)
    total_n: float = float(UNITS)
    settling_lsb: tuple = (0.0,) * (BITS - 1)

    # comparator: offset and noise at its input, volts, and the shift of its
    # threshold after a decision of 1 on the group 7 step (see convert)
    comparator_offset: float = 0.0
    comparator_noise: float = 0.0
    comparator_memory: float = 0.0

    @classmethod
    def ideal(cls, vref=0.8):
        return cls(vref=vref)

    def with_mismatch(self, sigma, seed):
        (nets_p, total_p), (nets_n, total_n) = unit_draw(sigma, seed)
        return replace(self, nets_p=tuple(nets_p), nets_n=tuple(nets_n),
                       total_p=float(total_p), total_n=float(total_n))

    def silent(self):
        return replace(self, ktc_noise=0.0, comparator_noise=0.0)

    @property
    def lsb(self):
        return self.vref * 2 / 2**BITS


def held(vin, params):
    """Input through the switch's harmonics, input gain and offset, in volts.

    Harmonic k is a signed share h_k of the fit amplitude A, applied as
    h_k A T_k(vin / A), so a sine of amplitude A gets exactly those harmonics.
    """
    return params.input_gain * shaped(vin, params) + params.offset


def shaped(vin, params):
    """Input with the switch's harmonics, each a share of the fit amplitude."""
    vin = np.asarray(vin, float)
    result = vin.copy()
    for order, share in enumerate(params.harmonics, start=2):
        coefficients = np.zeros(order + 1)
        coefficients[order] = share * params.fit_amplitude
        result = result + np.polynomial.chebyshev.chebval(vin / params.fit_amplitude, coefficients)
    return result


def steps(params):
    """Difference step of each decision, for a decision of 1 and of 0, volts.

    After D(j+1) a 1 takes the P-side A half of group j to VSS and the N-side
    B half to VREF; a 0 does the mirror. After D1 the L0 unit of the higher
    side falls.
    """
    nets_p, nets_n = np.array(params.nets_p), np.array(params.nets_n)
    share_p, share_n = nets_p / params.total_p, nets_n / params.total_n
    one, zero = [], []
    for group in range(GROUPS, 0, -1):
        half_a, half_b = 2 * group - 1, 2 * group
        one.append(-(share_p[half_a] + share_n[half_b]))
        zero.append(share_p[half_b] + share_n[half_a])
    one.append(-share_p[0])
    zero.append(share_n[0])
    scale = params.vref * params.dac_gain
    return scale * np.array(one), scale * np.array(zero)


def convert(vin_diff, params, rng=None):
    """Codes 0 to 511 and decisions (n, 9), D8 first, of differential inputs.

    rng (numpy Generator) draws kT/C and comparator noise; None converts
    without noise.

    The comparator's threshold follows the DAC state. When its tail turns on,
    the input pair kicks both top plates down, and bottom plates that sit on
    the drivers' NMOS pull-downs absorb that kick differently from those on
    the PMOS pull-ups, so part of it reaches the latch as a differential error.
    Every decision leaves its group's units on unequal paths, so the threshold
    of each decision is comparator_memory times the signed sum of the earlier
    steps (+1 for a decision of 1, -1 for a 0, each weighted by its step in
    LSB), counted in group 7 steps of 128 LSB. A single step of group 7 gives
    the shift that the comparator_memory bench measures after a large residue,
    and a step of group 2 a thirty-second of it.
    """
    vin_diff = np.atleast_1d(np.asarray(vin_diff, float))
    count = len(vin_diff)
    noisy = rng is not None

    # sampling
    residue = held(vin_diff, params)
    if noisy and params.ktc_noise > 0:
        residue = residue + params.ktc_noise * rng.standard_normal(count)

    # decisions
    step_one, step_zero = steps(params)
    decisions = np.zeros((count, BITS), int)
    shortfall = np.zeros(count)
    state = np.zeros(count)
    for bit in range(BITS):
        threshold = params.comparator_memory * state / 2 ** (BITS - 2)
        seen = residue - shortfall + params.comparator_offset - threshold
        if noisy and params.comparator_noise > 0:
            seen = seen + params.comparator_noise * rng.standard_normal(count)
        decisions[:, bit] = seen > 0
        if bit == BITS - 1:
            break
        step = np.where(decisions[:, bit] == 1, step_one[bit], step_zero[bit])
        residue = residue + step
        shortfall = np.sign(step) * params.settling_lsb[bit] * params.lsb
        state = state + np.where(decisions[:, bit] == 1, 1, -1) * 2 ** (BITS - 2 - bit)

    codes = decisions @ (2 ** np.arange(BITS - 1, -1, -1))
    return codes, decisions


def level(vin_diff, params, span=4.0, steps=48):
    """Unquantised code of each input, without noise: its code plus its place between the two transitions around it.

    Each transition is found by bisection within span model LSB of the
    input. A code with no transition on one side within span raises
    ValueError, as at the ends of the range.
    """
    vin = np.atleast_1d(np.asarray(vin_diff, float))
    quiet = params.silent()
    codes, _ = convert(vin, quiet)

    def transition(direction):
        inside, outside = vin.copy(), vin + direction * span * params.lsb
        if np.any(convert(outside, quiet)[0] == codes):
            raise ValueError(f"no transition within {span} LSB of an input")
        for _ in range(steps):
            middle = (inside + outside) / 2
            same = convert(middle, quiet)[0] == codes
            inside = np.where(same, middle, inside)
            outside = np.where(same, outside, middle)
        return (inside + outside) / 2

    low, high = transition(-1.0), transition(1.0)
    return codes + (vin - low) / (high - low)
