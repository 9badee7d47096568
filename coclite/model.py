"""Noise and error model of the receiver chain.

The symbols follow doc/model.rst. Every density is one-sided, in A^2/Hz
at the photodiode current source unless its name says otherwise.
"""

import math

import numpy as np

from .rates import PRODUCTION

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
BIT_RATE = PRODUCTION.bit_rate
NOISE_BAND = PRODUCTION.noise_band
OUTPUT_BAND = (1e6, 20e9)
MIDBAND = 50e6
BER_TARGET = 1e-12

# Pelgrom coefficient of sg13_lv_nmos threshold mismatch, V um
# (sg13g2_moslv_mismatch.lib, sg13g2_lv_nmos_delvto_mm)
AVT_NMOS = 3.9e-3


class ModelError(ValueError):
    """A parameter that the model cannot use."""


def checked(name, value, positive=False):
    """A finite array of value, or ModelError naming the parameter."""
    array = np.asarray(value)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is missing or not a number")
    if positive and np.any(np.real(array) <= 0):
        raise ModelError(f"{name} must be positive")
    return array


def kt(temp_c):
    return BOLTZMANN * (checked("temperature", temp_c) + ZERO_CELSIUS)


def resistor_noise(resistance, temp_c):
    """Current density 4kT/R of a resistor."""
    return 4 * kt(temp_c) / checked("resistance", resistance, positive=True)


def node_noise(impedance, temp_c):
    """Voltage density 4kT Re(Z) at a node of a passive network with impedance Z."""
    return 4 * kt(temp_c) * np.real(checked("node impedance", impedance))


def network_noise(admittance, temp_c):
    """Current covariance 2kT (Y + Y^H) of a passive network, per frequency.

    admittance has the shape (frequencies, n, n); this is the thermal
    noise of any passive network at its ports (Twiss).
    """
    admittance = checked("network admittance", admittance)
    return 2 * kt(temp_c) * (admittance + np.conj(np.swapaxes(admittance, -1, -2)))


def channel_noise(freq, white, flicker_1hz):
    """Drain current density of MOS devices: white plus 1/f flicker."""
    freq = checked("frequency", freq, positive=True)
    return checked("white channel noise", white) + checked("flicker noise", flicker_1hz) / freq


def log_interp(x, xp, fp):
    """Positive values fp on the grid xp at x, interpolated linearly in log-log."""
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(fp)))


def integrate(freq, density, low, high):
    """Integral of density over [low, high], log-interpolated on the grid."""
    freq = checked("frequency", freq, positive=True)
    density = checked("density", density)
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or high <= low:
        raise ModelError(f"band {low:.3g} to {high:.3g} Hz is outside the grid")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    values = log_interp(grid, freq, np.maximum(density, 1e-300))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def q_for_ber(ber):
    """Q of the Gaussian tail: 0.5 erfc(Q / sqrt 2) = ber."""
    if not 0 < ber < 0.5:
        raise ModelError(f"BER {ber} is outside (0, 0.5)")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if ber_for_q(middle) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ber_for_q(q):
    return 0.5 * math.erfc(q / math.sqrt(2))


def one_pole(freq, gain, pole):
    return gain / (1 + 1j * np.asarray(freq) / pole)


def resample(freq, response, grid):
    """A measured response at other frequencies, log magnitude and phase interpolated."""
    freq = checked("frequency", freq, positive=True)
    response = checked("response", response)
    if grid[0] < freq[0] * (1 - 1e-9) or grid[-1] > freq[-1] * (1 + 1e-9):
        raise ModelError("the response does not cover the grid")
    magnitude = log_interp(grid, freq, np.abs(response))
    phase = np.interp(np.log(grid), np.log(freq), np.unwrap(np.angle(response)))
    return magnitude * np.exp(1j * phase)


def fit_one_pole(freq, response):
    """Low-frequency gain and -3 dB frequency of a measured stage."""
    freq = checked("frequency", freq, positive=True)
    magnitude = np.abs(checked("stage response", response))
    gain = magnitude[0]
    below = np.nonzero(magnitude < gain / math.sqrt(2))[0]
    if gain <= 0 or below.size == 0 or below[0] == 0:
        raise ModelError("stage has no -3 dB point inside the sweep")
    index = below[0]
    level = gain / math.sqrt(2)
    fraction = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    log_pole = math.log(freq[index - 1]) + fraction * math.log(freq[index] / freq[index - 1])
    return float(gain), math.exp(log_pole)


def closed_loop(ports):
    """TIA admittances (in, out) with fb joined to out, from the (in, fb, out) matrix."""
    ports = checked("TIA admittances", ports)
    if ports.shape[-2:] != (3, 3):
        raise ModelError("TIA admittances need the in, fb and out ports")
    joined = np.empty(ports.shape[:-2] + (2, 2), dtype=complex)
    joined[..., 0, 0] = ports[..., 0, 0]
    joined[..., 0, 1] = ports[..., 0, 1] + ports[..., 0, 2]
    joined[..., 1, 0] = ports[..., 1, 0] + ports[..., 2, 0]
    joined[..., 1, 1] = ports[..., 1, 1] + ports[..., 2, 2] + ports[..., 1, 2] + ports[..., 2, 1]
    return joined


def photodiode(freq, resistance, capacitance):
    """Norton admittance Y_N and current fraction H_pd of the photodiode at iin."""
    s = 2j * math.pi * checked("frequency", freq, positive=True)
    fraction = 1 / (1 + s * capacitance * resistance)
    return s * capacitance * fraction, fraction


def transimpedance(admittance):
    """v_out per unit current into in, both ports free: Zt = -Y21 / det Y."""
    determinant = admittance[..., 0, 0] * admittance[..., 1, 1] \
        - admittance[..., 0, 1] * admittance[..., 1, 0]
    return -admittance[..., 1, 0] / determinant


def replica_referral(zt_main, zt_replica, low_pass):
    """Power gain from a current at the replica's input to the same at the main input.

    The replica's output reaches LA1 through its low-pass, so its noise is
    shaped by that filter before it meets the main TIA's signal.
    """
    return np.abs(zt_replica * low_pass / zt_main) ** 2


def output_referral(admittance):
    """Factor that turns a current into out into the same current at in: -Y11 / Y21."""
    return -admittance[..., 0, 0] / admittance[..., 1, 0]


def tia_input_noise(freq, admittance, array_ports, drain_noise, temp_c):
    """Input-referred density at the TIA input from its array and devices.

    admittance is the closed-loop (in, out) matrix with the source
    admittance included, array_ports the array's own (in, fb) matrix and
    drain_noise the channel density of the input device and load.
    """
    referral = output_referral(admittance)
    vector = np.stack([np.ones_like(referral), referral], axis=-1)
    covariance = network_noise(array_ports, temp_c)
    array = np.real(np.einsum("fi,fij,fj->f", vector, covariance, np.conj(vector)))
    devices = np.abs(referral) ** 2 * drain_noise
    return array, devices


def degenerated_sink(freq, gm, gmb, white, flicker_1hz, source_resistance, temp_c):
    """Drain current density of an NMOS with a resistor in its source."""
    loop = 1 + (gm + gmb) * source_resistance
    channel = channel_noise(freq, white, flicker_1hz)
    resistor = gm ** 2 * 4 * kt(temp_c) * source_resistance
    return (channel + resistor) / loop ** 2


def mirrored(freq, white, flicker_1hz, ratio):
    """Density of a mirror output from its input device's channel noise."""
    return ratio ** 2 * channel_noise(freq, white, flicker_1hz)


def offset_sigma(areas_um2):
    """Input offset sigma of differential pairs in series, each given by one side's W L."""
    return math.sqrt(sum(2 * AVT_NMOS ** 2 / checked("pair area", area, positive=True)
                         for area in areas_um2))


def pulse_cursors(freq, response, bit_time=1 / BIT_RATE, reach=8, bins=4096, span=40e9):
    """Response to one bit at its peak, and at reach bits either side of it."""
    freq = checked("frequency", freq, positive=True)
    response = checked("chain response", response)
    step = span / bins
    grid = np.arange(bins + 1) * step
    sampled = resample(freq, response, np.clip(grid, freq[0], freq[-1])) * (grid <= freq[-1])
    pulse = bit_time * np.sinc(grid * bit_time) * np.exp(-1j * math.pi * grid * bit_time)
    time_step = 1 / (2 * span)
    waveform = np.fft.irfft(sampled * pulse, n=2 * bins) / time_step
    peak = int(np.argmax(waveform))
    spacing = bit_time / time_step
    indices = np.rint(peak + np.arange(-reach, reach + 1) * spacing).astype(int) % len(waveform)
    cursors = waveform[indices]
    return float(waveform[peak]), np.delete(cursors, reach)


def eye_fraction(freq, response, midband_gain, bit_time=1 / BIT_RATE):
    """Vertical eye left after inter-symbol interference, as a share of the mid-band level.

    The cursors reach eight bits either side, past the longest PRBS7 run;
    the offset loop's slow droop is left to its own corner row.
    """
    main, others = pulse_cursors(freq, response, bit_time)
    return (main - float(np.sum(np.abs(others)))) / midband_gain


def sensitivity(sigma, offset, eye, ber=BER_TARGET):
    """Peak-to-peak input for a BER: the half eye must hold Q sigma plus the offset."""
    if eye <= 0:
        raise ModelError("inter-symbol interference closes the eye")
    return (2 * q_for_ber(ber) * sigma + 2 * offset) / eye


def ber_curve(swings, sigma, offset, eye):
    """BER at each peak-to-peak input swing."""
    return [ber_for_q(max(swing * eye / 2 - offset, 0.0) / sigma) for swing in swings]
