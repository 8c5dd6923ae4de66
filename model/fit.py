"""Fits of the micwake model parameters to transistor results."""

import math

import numpy as np

from meas.wrdata import DataError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SETTLED_DB = 1.0

# Sampling of the nonlinearity: 2^8 points a period for one tone, 2^7 a side for two
TONE_POINTS = 256
TWO_TONE_POINTS = 128
# The compression family y = x (1 + b x^2)^(-k) is monotonic for k up to 1/2
K_LOWEST = 1e-3
K_HIGHEST = 0.5


# Band shape

def band_pass(freq, gain, f_low, f_pole):
    """Voltage gain gain (s/wl) / (1 + s/wl + s^2/(wl wp)), a plain one-pole low-pass when f_low is 0."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    if f_low == 0:
        return gain / (1 + s / (2 * np.pi * f_pole))
    low, pole = 2 * np.pi * f_low, 2 * np.pi * f_pole
    return gain * (s / low) / (1 + s / low + s * s / (low * pole))


def fit_band_pass(freq, response, low, high, center):
    """Gain, high-pass corner and pole of band_pass fitted to |response| from low to high.

    1/|H|^2 is linear in 1, 1/f^2 and f^2, so the fit is a weighted linear least-squares problem.
    Each point is weighted by |H|^2 so that every point counts by its relative error."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(response))
    inside = (freq >= low) & (freq <= high)
    if inside.sum() < 5:
        raise DataError(f"{inside.sum()} points from {low:g} to {high:g} Hz, at least 5 needed for the band fit")
    if np.any(magnitude[inside] == 0):
        raise DataError("zero gain inside the band fit's range")

    # Normalised to the center, which keeps the three columns of one size
    ratio = freq[inside] / center
    target = magnitude[inside] ** -2
    basis = np.column_stack([np.ones(ratio.size), ratio ** -2, ratio ** 2])
    weight = 1 / target
    (middle, below, above), *_ = np.linalg.lstsq(basis * weight[:, None], target * weight, rcond=None)

    # 1/|H|^2 = (a^2/f^2 + b^2 - 2ac + c^2 f^2) / K^2 for H = K s / (a + b s + c s^2)
    scale = max(abs(middle), abs(below), abs(above))
    if -1e-9 * scale < below < 0:
        below = 0.0
    if above <= 0 or below < 0:
        raise DataError(f"the gain from {low:g} to {high:g} Hz is not a band-pass of second order "
                        f"(coefficients {middle:.4g}, {below:.4g}, {above:.4g})")
    a, c = math.sqrt(below), math.sqrt(above)
    b_squared = middle + 2 * a * c
    if b_squared <= 0:
        raise DataError("the band fit has no real damping term")
    b = math.sqrt(b_squared)
    return {"gain": 1 / b, "f_low": center * a / b, "f_pole": center * b / c}


# Ports

def input_elements(admittance, freq):
    """Shunt conductance and one reactive element (capacitance or inductance) that give this admittance."""
    admittance = complex(admittance)
    if admittance.real <= 0:
        raise DataError(f"input conductance {admittance.real:g} S at {freq:g} Hz, which a passive model cannot give")
    omega = 2 * math.pi * freq
    capacitance = max(admittance.imag, 0) / omega
    inductance = 1 / (omega * -admittance.imag) if admittance.imag < 0 else 0.0
    return {"g_in": admittance.real, "c_in": capacitance, "l_in": inductance}


def input_admittance(freq, g_in, c_in, l_in):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    inductive = 1 / (1j * omega * l_in) if l_in > 0 else 0
    return g_in + 1j * omega * c_in + inductive


def output_resistance(impedance, freq):
    resistance = complex(impedance).real
    if resistance <= 0:
        raise DataError(f"output resistance {resistance:g} Ohm at {freq:g} Hz")
    return resistance


def load_impedance(freq, resistance, capacitance):
    return 1 / (1 / resistance + 2j * np.pi * np.asarray(freq, dtype=float) * capacitance)


# Noise

def input_noise(nf_db, load_only, divider, rs=50.0):
    """Input noise voltage density (V^2/Hz) that brings the model's NF to nf_db.

    load_only is the model's input-referred noise density (V^2/Hz at the source) with its own
    noise off, which the bench's load resistor leaves. divider is V(in) over the source voltage."""
    thermal = 4 * BOLTZMANN * REFERENCE_KELVIN * rs
    excess = (10 ** (nf_db / 10) - 1) * thermal - load_only
    if excess <= 0:
        raise DataError(f"the load alone gives the model more noise than an NF of {nf_db:.3f} dB")
    return excess * abs(divider) ** 2


def noise_figure_db(input_referred, rs=50.0):
    return 10 * math.log10(1 + input_referred / (4 * BOLTZMANN * REFERENCE_KELVIN * rs))


# Wake-up envelope

def wake_time_constant(wake, delay):
    """Time constant of a first-order envelope that reaches 1 dB below settled wake - delay after it starts."""
    if not 0 <= delay < wake:
        raise DataError(f"bias_en rises {delay:g} s after enable, which is not before the {wake:g} s wake-up")
    return (wake - delay) / math.log(1 / (1 - 10 ** (-SETTLED_DB / 20)))


# Compression

def saturate(x, b, k):
    return x * (1 + b * x * x) ** -k


def describing_gain(amplitude, b, k):
    """Fundamental of saturate(A sin t) over A."""
    phase = 2 * np.pi * np.arange(TONE_POINTS) / TONE_POINTS
    spectrum = np.fft.rfft(saturate(amplitude * np.sin(phase), b, k)) / TONE_POINTS
    return 2 * abs(spectrum[1]) / amplitude


def two_tone_ratio(amplitude, b, k):
    """Third-order product at 2 f1 - f2 over the tone at f1, for two tones of this amplitude each."""
    phase = 2 * np.pi * np.arange(TWO_TONE_POINTS) / TWO_TONE_POINTS
    first, second = np.meshgrid(phase, phase, indexing="ij")
    spectrum = np.fft.fft2(saturate(amplitude * (np.cos(first) + np.cos(second)), b, k))
    return abs(spectrum[2, -1]) / abs(spectrum[1, 0])


def compression_drop_db(small, large, b, k):
    return 20 * math.log10(describing_gain(small, b, k) / describing_gain(large, b, k))


def p1db_amplitude(b, k):
    """Amplitude at which saturate's fundamental gain is 1 dB below its small-signal gain of 1."""
    if b <= 0:
        raise DataError("a linear function has no P1dB")
    target = 10 ** (-1 / 20)
    lower, upper = math.log(1e-3 / math.sqrt(b)), math.log(1e6 / math.sqrt(b))
    if describing_gain(math.exp(upper), b, k) > target:
        raise DataError(f"b = {b:g}, k = {k:g} does not compress 1 dB")
    for _ in range(60):
        middle = (lower + upper) / 2
        if describing_gain(math.exp(middle), b, k) > target:
            lower = middle
        else:
            upper = middle
    return math.exp((lower + upper) / 2)


def p1db_from_drop(dbm, drop_db):
    """Input P1dB from a settled gain drop at one level, taking the drop's linear fraction to grow
    in proportion to the input power, as a third-order term alone would make it."""
    if drop_db <= 0 or drop_db >= 1:
        raise DataError(f"a gain drop of {drop_db:g} dB at {dbm:g} dBm gives no P1dB above that level")
    return dbm + 10 * math.log10((1 - 10 ** (-1 / 20)) / (1 - 10 ** (-drop_db / 20)))


def b_for_products(tone, target, k):
    """b that gives the third-order ratio target for two tones of amplitude tone, or None."""
    # For small k the product peaks at some b and falls beyond it, so take the first b on a log
    # grid that reaches the target and bisect below it.
    grid = np.geomspace(1e-2 / tone ** 2, 1e6 / tone ** 2, 61)
    reached = [b for b in grid if two_tone_ratio(tone, b, k) >= target]
    if not reached:
        return None
    upper = math.log(reached[0])
    lower = upper - math.log(grid[1] / grid[0])
    for _ in range(50):
        middle = (lower + upper) / 2
        if two_tone_ratio(tone, math.exp(middle), k) < target:
            lower = middle
        else:
            upper = middle
    return math.exp((lower + upper) / 2)


def fit_compression(p1db, tone, im3_dbc):
    """b and k of saturate with its P1dB at amplitude p1db and im3_dbc for two tones of amplitude tone.

    Amplitudes are at the model's input in V. The two-tone figure is always met. With a3 = k b held
    by it, a smaller k puts the P1dB higher, from 8.8 dB below the IIP3 at k = 1/2 upwards. A P1dB
    outside what the family reaches is missed by the least amount, and the caller prints both."""
    if p1db <= 0 or tone <= 0:
        raise DataError(f"amplitudes {p1db:g} and {tone:g} V must be positive")
    if im3_dbc >= 0:
        raise DataError(f"a third-order product of {im3_dbc:g} dBc is not below its tone")
    target = 10 ** (im3_dbc / 20)

    def miss(k):
        b = b_for_products(tone, target, k)
        return (b, math.log(p1db_amplitude(b, k) / p1db)) if b else (None, None)

    # Scan k down from 1/2, where the P1dB is lowest, and bisect the first interval that brackets it
    scan = []
    for k in np.geomspace(K_HIGHEST, K_LOWEST, 25):
        b, error = miss(k)
        if b is None:
            break
        scan.append((k, b, error))
        if error >= 0:
            if len(scan) == 1:
                return {"b_comp": b, "k_comp": k}
            lower, upper = k, scan[-2][0]
            for _ in range(30):
                middle = (lower + upper) / 2
                if miss(middle)[1] >= 0:
                    lower = middle
                else:
                    upper = middle
            k = (lower + upper) / 2
            return {"b_comp": b_for_products(tone, target, k), "k_comp": k}
    if not scan:
        raise DataError(f"no b and k in the family give {im3_dbc:.2f} dBc")
    k, b, _ = scan[-1]
    return {"b_comp": b, "k_comp": k}


def tone_amplitude(dbm, divider, rs=50.0):
    """Peak voltage at the model's input for this available power from an rs source."""
    return math.sqrt(8 * rs * 1e-3 * 10 ** (dbm / 10)) * abs(divider)
