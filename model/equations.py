"""Small-signal equations of the channel: gain, noise, supply rejection and offset."""

import math

import numpy as np

from .errors import ModelError

BOLTZMANN = 1.380649e-23


def kelvin(celsius):
    return celsius + 273.15


def parallel(first, second):
    return first * second / (first + second)


# lna: capacitive feedback around the amplifier

def lna_feedback_factor(cin, cf, cp):
    return cf / (cin + cf + cp)


def lna_noise_gain(cin, cf, cp):
    """Gain from the amplifier's input noise to the channel input."""
    return (cin + cf + cp) / cin


def high_pass_corner(rps, cf):
    return 1 / (2 * math.pi * rps * cf)


def low_pass_corner(gbw, cin, cf, cp):
    return gbw * lna_feedback_factor(cin, cf, cp)


def lna_gain(frequency, cin, cf, cp, dc_gain, gbw, rps):
    """Complex gain Cin/Cf with the pseudo-resistor's high-pass and the amplifier's finite loop gain."""
    frequency = np.asarray(frequency, dtype=float)
    beta = lna_feedback_factor(cin, cf, cp)
    ratio = 1j * frequency / high_pass_corner(rps, cf)
    loop = 1 + 1 / (dc_gain * beta) + 1j * frequency / (gbw * beta)
    return cin / cf * ratio / (1 + ratio) / loop


# stage 2: non-inverting, R2 to the output, R1 to vcm and R3 to ground

def stage2_ideal_gain(r1, r2, r3):
    return 1 + r2 / parallel(r1, r3)


def stage2_gain(frequency, r1, r2, r3, dc_gain, gbw):
    frequency = np.asarray(frequency, dtype=float)
    ideal = stage2_ideal_gain(r1, r2, r3)
    beta = 1 / ideal
    return ideal / (1 + 1 / (dc_gain * beta) + 1j * frequency / (gbw * beta))


def rest_gain(r2, r3):
    """vout over vcm at rest, when the LNA output sits at vcm."""
    return 1 + r2 / r3


# noise densities in V^2/Hz, flicker given at 1 Hz

def white_flicker(frequency, white, flicker, exponent=1.0):
    frequency = np.asarray(frequency, dtype=float)
    return white + flicker / frequency ** exponent


def white_flicker_integral(white, flicker, exponent, start, stop):
    """Closed form of the integral of white + flicker/f^exponent from start to stop."""
    if not 0 < start < stop:
        raise ModelError("noise band must satisfy 0 < start < stop")
    if abs(exponent - 1) < 1e-9:
        flicker_part = flicker * math.log(stop / start)
    else:
        flicker_part = flicker * (stop ** (1 - exponent) - start ** (1 - exponent)) / (1 - exponent)
    return white * (stop - start) + flicker_part


def integrate(frequency, density):
    """Trapezoid integral of a density over its frequency points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("integrate needs matching arrays of at least two points")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("integrate needs rising frequencies")
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency)))


def fit_white_flicker(frequency, density, exponents=np.arange(0.6, 1.401, 0.005)):
    """Least-squares fit of white + flicker/f^exponent, in relative error, over a grid of exponents.

    Returns (white, flicker, exponent, rms relative error).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 4 or np.any(density <= 0):
        raise ModelError("a noise fit needs at least four positive points")
    best = None
    for exponent in exponents:
        basis = np.column_stack([np.ones_like(frequency), frequency ** -exponent]) / density[:, None]
        solution, *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
        white, flicker = (max(value, 0.0) for value in solution)
        error = math.sqrt(np.mean((white_flicker(frequency, white, flicker, exponent) / density - 1) ** 2))
        if best is None or error < best[3]:
            best = (float(white), float(flicker), float(exponent), error)
    return best


def pseudo_resistor_density(frequency, rps_feedback, rps_reference, cin, celsius):
    """Current noise of both pseudo-resistors, referred to the input through Cin."""
    frequency = np.asarray(frequency, dtype=float)
    current = 4 * BOLTZMANN * kelvin(celsius) * (1 / rps_feedback + 1 / rps_reference)
    return current / (2 * math.pi * frequency * cin) ** 2


def pseudo_resistor_integral(rps_feedback, rps_reference, cin, celsius, start, stop):
    current = 4 * BOLTZMANN * kelvin(celsius) * (1 / rps_feedback + 1 / rps_reference)
    return current / (2 * math.pi * cin) ** 2 * (1 / start - 1 / stop)


def frozen_reset_noise(cin, cf, cp, celsius, amplifier_variance, stage2):
    """Noise held on the LNA inputs when cal_reset opens, at vout: kT/C of both input nodes and the
    amplifier's noise in the reset loop, times the noise gain and stage 2."""
    node = cin + cf + cp
    held = 2 * BOLTZMANN * kelvin(celsius) / node + amplifier_variance
    return math.sqrt(held) * node / cf * stage2


# supply rejection

def supply_rejection_db(signal_gain, lna_supply, stage2_gain_value, vcm_supply, rest, stage2_supply):
    """Input-referred rejection from the magnitudes of the three supply paths, added as a worst case."""
    at_output = abs(lna_supply) * abs(stage2_gain_value) + abs(vcm_supply) * rest + abs(stage2_supply)
    if at_output <= 0:
        raise ModelError("supply paths sum to zero")
    return 20 * math.log10(abs(signal_gain) / at_output)


# offset at vout before trim

def untrimmed_offset(lna, stage2, buffer, divider, ratio, vcm, stage2_gain_value, rest, systematic=0.0):
    """Output error at mid-code from each source: amplifier offsets, vcm buffer and divider tap, R2/R3."""
    return (stage2_gain_value * (lna + stage2) + rest * (buffer + divider) + vcm * ratio + systematic)
