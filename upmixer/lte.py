# ----------------------------------------------------------------------------
# lte.py  LTE-20 uplink slot, E-UTRA ACLR and EVM
# ----------------------------------------------------------------------------
"""One 0.5 ms slot of 100-resource-block SC-FDMA, and its ACLR and EVM."""

import math
from dataclasses import dataclass

import numpy as np

# ----------------------------------------------------------------------------
# Numerology
# ----------------------------------------------------------------------------

# The slot follows the 3GPP specification "Evolved Universal Terrestrial Radio
# Access (E-UTRA), Physical channels and modulation", section 5.6 for the
# SC-FDMA baseband signal, section 5.3.3 for transform precoding and section
# 7.1 for the modulation mapping. The standard's half-subcarrier shift (7.5 kHz)
# is left out, so the slot is exactly periodic. The shift moves every line by
# 7.5 kHz and changes neither ACLR nor EVM.

SUBCARRIER_HZ      = 15e3
SUBCARRIERS        = 1200
SYMBOLS            = 7
FFT_SIZE           = 2048
BASE_RATE_HZ       = 30.72e6
CYCLIC_PREFIX      = (160, 144, 144, 144, 144, 144, 144)
OVERSAMPLE         = 4
RATE_HZ            = OVERSAMPLE * BASE_RATE_HZ
SLOT_S             = 0.5e-3
SLOT_SAMPLES       = OVERSAMPLE * (SYMBOLS * FFT_SIZE + sum(CYCLIC_PREFIX))

# transmit shaping
ROLLOFF_START_HZ   = 9.0e6
ROLLOFF_STOP_HZ    = 10.5e6

# E-UTRA ACLR channels, from the 3GPP specification "Evolved Universal
# Terrestrial Radio Access (E-UTRA), User Equipment (UE) radio transmission and
# reception", section 6.6.2.3
CHANNEL_HZ         = 18e6
ADJACENT_OFFSET_HZ = 20e6

# EVM receiver
EQUALISER_SPAN     = 25

MODULATIONS = {
    "qpsk": 2,
    "16qam": 4,
}


@dataclass(frozen=True, eq=False)
class Slot:
    envelope: np.ndarray
    rate_hz: float
    symbols: np.ndarray
    modulation: str
    seed: int


# ----------------------------------------------------------------------------
# Signal
# ----------------------------------------------------------------------------

def constellation(modulation, bits):
    """Maps bit groups (last axis) to points of unit average power."""
    if modulation == "qpsk":
        return ((1 - 2 * bits[..., 0]) + 1j * (1 - 2 * bits[..., 1])) / math.sqrt(2)
    in_phase = (1 - 2 * bits[..., 0]) * (1 + 2 * bits[..., 2])
    quadrature = (1 - 2 * bits[..., 1]) * (1 + 2 * bits[..., 3])
    return (in_phase + 1j * quadrature) / math.sqrt(10)


def subcarrier_bins(size):
    """FFT bins of subcarriers -600 to 599 in a transform of this size."""
    return np.arange(-SUBCARRIERS // 2, SUBCARRIERS // 2) % size


def modulate(symbols):
    """Unshaped SC-FDMA slot at RATE_HZ from a (7, 1200) array of data symbols."""
    size = OVERSAMPLE * FFT_SIZE
    bins = subcarrier_bins(size)
    pieces = []
    for row, prefix in zip(symbols, CYCLIC_PREFIX):
        spread = np.fft.fft(row) / math.sqrt(SUBCARRIERS)
        grid = np.zeros(size, complex)
        grid[bins] = spread
        body = np.fft.ifft(grid) * size
        pieces.append(body[-OVERSAMPLE * prefix:])
        pieces.append(body)
    return np.concatenate(pieces)


def frequencies(length, rate_hz):
    return np.fft.fftfreq(length, 1 / rate_hz)


def shape(envelope, rate_hz=RATE_HZ):
    """Raised-cosine roll-off from 9.0 to 10.5 MHz, applied to the periodic record."""
    offset = np.abs(frequencies(len(envelope), rate_hz))
    share = np.clip((offset - ROLLOFF_START_HZ) / (ROLLOFF_STOP_HZ - ROLLOFF_START_HZ), 0.0, 1.0)
    response = 0.5 * (1 + np.cos(math.pi * share))
    return np.fft.ifft(np.fft.fft(envelope) * response)


def generate(modulation, seed):
    if modulation not in MODULATIONS:
        raise ValueError(f"unknown modulation {modulation!r}, expected one of {', '.join(MODULATIONS)}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ValueError(f"seed must be a non-negative integer, got {seed!r}")

    generator = np.random.default_rng(seed)
    bits = generator.integers(0, 2, size=(SYMBOLS, SUBCARRIERS, MODULATIONS[modulation]))
    symbols = constellation(modulation, bits)

    envelope = shape(modulate(symbols))
    envelope /= math.sqrt(np.mean(np.abs(envelope) ** 2))
    return Slot(envelope, RATE_HZ, symbols, modulation, int(seed))


# ----------------------------------------------------------------------------
# Checks on arguments
# ----------------------------------------------------------------------------

def checked_rate(rate_hz, lowest_hz, inclusive):
    try:
        rate = float(rate_hz)
    except (TypeError, ValueError):
        raise ValueError(f"rate must be a number in Hz, got {rate_hz!r}") from None
    if not math.isfinite(rate) or rate < lowest_hz or (rate == lowest_hz and not inclusive):
        bound = "at least" if inclusive else "above"
        raise ValueError(f"rate {rate_hz!r} Hz must be finite and {bound} {lowest_hz / 1e6:g} MHz")
    return rate


def checked_envelope(envelope):
    try:
        samples = np.asarray(envelope, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError("envelope must be an array of complex samples") from None
    if samples.ndim != 1:
        raise ValueError(f"envelope must be one-dimensional, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("envelope holds a sample that is not finite")
    return samples


def slots_in(length, rate_hz):
    """Whole slots in a record, or ValueError when it is not a whole number of them."""
    per_slot = rate_hz * SLOT_S
    count = length / per_slot
    whole = abs(per_slot - round(per_slot)) < 1e-6 and abs(count - round(count)) < 1e-9
    if length == 0 or not whole:
        raise ValueError(f"{length} samples at {rate_hz / 1e6:g} MHz is not a whole number of "
                         f"{SLOT_S * 1e3:g} ms slots")
    return round(count)


# ----------------------------------------------------------------------------
# ACLR
# ----------------------------------------------------------------------------

def channel_weights(offset_hz, centre_hz):
    """Rectangular channel on the bin grid, with half weight on a bin at either edge."""
    distance = np.abs(offset_hz - centre_hz)
    half_width = CHANNEL_HZ / 2
    tolerance = 1e-6 * (offset_hz[1] - offset_hz[0])
    weights = (distance < half_width - tolerance).astype(float)
    weights[np.abs(distance - half_width) <= tolerance] = 0.5
    return weights


def aclr(envelope, rate_hz):
    """Adjacent over wanted channel power in dB, lower side then upper side.

    The record must hold whole slots, because its FFT is taken without a window.
    """
    rate = checked_rate(rate_hz, 2 * (ADJACENT_OFFSET_HZ + CHANNEL_HZ / 2), inclusive=False)
    samples = checked_envelope(envelope)
    slots_in(len(samples), rate)

    power = np.abs(np.fft.fft(samples)) ** 2
    offset = frequencies(len(samples), rate)
    wanted = np.sum(power * channel_weights(offset, 0.0))
    if wanted <= 0:
        raise ValueError("no power in the wanted channel")

    figures = []
    for centre in (-ADJACENT_OFFSET_HZ, ADJACENT_OFFSET_HZ):
        adjacent = np.sum(power * channel_weights(offset, centre))
        figures.append(10 * math.log10(adjacent / wanted) if adjacent > 0 else -math.inf)
    return tuple(figures)


# ----------------------------------------------------------------------------
# EVM
# ----------------------------------------------------------------------------

def to_base_rate(samples, rate_hz):
    """Keeps the bins within half of BASE_RATE_HZ of the periodic record."""
    spectrum = np.fft.fft(samples)
    half = round(BASE_RATE_HZ * SLOT_S) // 2
    kept = np.concatenate([spectrum[:half], spectrum[-half:]])
    return np.fft.ifft(kept) * (2 * half / len(samples))


def demodulate(samples):
    """Subcarriers of each symbol, (7, 1200), from a slot at BASE_RATE_HZ.

    Each FFT window starts a quarter of its cyclic prefix ahead of the symbol
    body (the middle of the prefix's last half), which leaves room for a delay
    either way. The advance is rotated out of every subcarrier here, so the
    equaliser only sees the channel.
    """
    bins = subcarrier_bins(FFT_SIZE)
    subcarrier = np.arange(-SUBCARRIERS // 2, SUBCARRIERS // 2)
    rows = []
    start = 0
    for prefix in CYCLIC_PREFIX:
        advance = prefix // 4
        first = start + prefix - advance
        spectrum = np.fft.fft(samples[first:first + FFT_SIZE])
        rows.append(spectrum[bins] * np.exp(2j * math.pi * subcarrier * advance / FFT_SIZE))
        start += prefix + FFT_SIZE
    return np.array(rows)


def smoothed(response):
    """Moving average over EQUALISER_SPAN subcarriers, narrowed symmetrically at the band edges.

    The mean phase slope (a delay) is taken out first and put back after, so
    a delay survives the average without loss of gain.
    """
    slope = np.angle(np.sum(response[1:] * np.conj(response[:-1])))
    index = np.arange(len(response))
    flat = response * np.exp(-1j * slope * index)

    reach = np.minimum(np.minimum(index, len(response) - 1 - index), EQUALISER_SPAN // 2)
    running = np.concatenate([[0], np.cumsum(flat)])
    average = (running[index + reach + 1] - running[index - reach]) / (2 * reach + 1)
    return average * np.exp(1j * slope * index)


def evm(envelope, rate_hz, slot):
    """EVM in percent, rms over the slot, after a data-aided zero-forcing equaliser."""
    symbols = getattr(slot, "symbols", None)
    if not isinstance(symbols, np.ndarray) or symbols.shape != (SYMBOLS, SUBCARRIERS):
        raise ValueError(f"slot must carry symbols of shape ({SYMBOLS}, {SUBCARRIERS})")
    if not np.all(np.isfinite(symbols)):
        raise ValueError("slot symbols hold a value that is not finite")
    rate = checked_rate(rate_hz, BASE_RATE_HZ, inclusive=True)
    samples = checked_envelope(envelope)
    if slots_in(len(samples), rate) != 1:
        raise ValueError(f"EVM takes exactly one slot, got {len(samples)} samples at {rate / 1e6:g} MHz")

    received = demodulate(to_base_rate(samples, rate))
    sent = np.fft.fft(symbols, axis=1) / math.sqrt(SUBCARRIERS)

    # Channel estimate per subcarrier from the known symbols, the ideal
    # equaliser. Seven symbols alone would fit out a seventh of the noise
    # power, so the estimate is averaged over neighbouring subcarriers.
    estimate = np.sum(received * np.conj(sent), axis=0) / np.sum(np.abs(sent) ** 2, axis=0)
    response = smoothed(estimate)
    if not np.all(np.abs(response) > 0):
        raise ValueError("no signal on some subcarriers, the equaliser cannot be formed")

    recovered = np.fft.ifft(received / response, axis=1) * math.sqrt(SUBCARRIERS)
    error = np.sum(np.abs(recovered - symbols) ** 2)
    return 100 * math.sqrt(error / np.sum(np.abs(symbols) ** 2))
