# ----------------------------------------------------------------------------
# test_lte.py  LTE-20 slot, ACLR and EVM on known signals
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import special

from upmixer import lte

MODULATIONS = ("qpsk", "16qam")
OCCUPIED_HZ = lte.SUBCARRIERS * lte.SUBCARRIER_HZ


@pytest.fixture(scope="module", params=MODULATIONS)
def slot(request):
    return lte.generate(request.param, 1)


@pytest.fixture(scope="module")
def qpsk():
    return lte.generate("qpsk", 7)


def power_spectrum(envelope):
    return np.abs(np.fft.fft(envelope)) ** 2


def delayed(envelope, delay_s, rate_hz=lte.RATE_HZ):
    offset = lte.frequencies(len(envelope), rate_hz)
    return np.fft.ifft(np.fft.fft(envelope) * np.exp(-2j * math.pi * offset * delay_s))


def white_noise(length, snr_db, seed=11):
    """Complex white noise whose share in the occupied 18 MHz sits snr_db below unit power."""
    variance = 10 ** (-snr_db / 10) * lte.RATE_HZ / OCCUPIED_HZ
    generator = np.random.default_rng(seed)
    return math.sqrt(variance / 2) * (generator.standard_normal(length) + 1j * generator.standard_normal(length))


def line_amplitude_for(slot, aclr_db):
    """Amplitude of a line on a bin that gives this adjacent over wanted ratio."""
    power = power_spectrum(slot.envelope)
    offset = lte.frequencies(len(slot.envelope), slot.rate_hz)
    wanted = np.sum(power * lte.channel_weights(offset, 0.0))
    return math.sqrt(wanted * 10 ** (aclr_db / 10)) / len(slot.envelope)


def with_line(slot, frequency_hz, amplitude):
    time = np.arange(len(slot.envelope)) / slot.rate_hz
    return slot.envelope + amplitude * np.exp(2j * math.pi * frequency_hz * time)


def sinc_squared_integral(x):
    si, _ = special.sici(2 * math.pi * x)
    return si / math.pi - np.sin(math.pi * x) ** 2 / (math.pi ** 2 * x)


# ----------------------------------------------------------------------------
# Generated slot
# ----------------------------------------------------------------------------

def test_slot_size_rate_and_power(slot):
    assert slot.rate_hz == 122.88e6
    assert slot.envelope.shape == (61440,)
    assert slot.symbols.shape == (7, 1200)
    assert np.mean(np.abs(slot.envelope) ** 2) == pytest.approx(1.0, rel=1e-12)


def test_qpsk_points():
    points = lte.generate("qpsk", 3).symbols
    assert np.allclose(np.abs(points.real), 1 / math.sqrt(2))
    assert np.allclose(np.abs(points.imag), 1 / math.sqrt(2))
    assert len(np.unique(np.round(points, 9))) == 4


def test_16qam_points():
    points = lte.generate("16qam", 3).symbols
    levels = np.round(np.concatenate([points.real, points.imag]).ravel() * math.sqrt(10), 9)
    assert set(np.unique(levels)) == {-3.0, -1.0, 1.0, 3.0}
    grid = np.unique(np.round(points, 9))
    assert len(grid) == 16
    assert np.mean(np.abs(grid) ** 2) == pytest.approx(1.0, rel=1e-9)


def test_16qam_mapping_follows_the_table():
    bits = np.array([[0, 0, 0, 0], [0, 0, 0, 1], [0, 1, 1, 0], [1, 0, 1, 1], [1, 1, 1, 1]])
    expected = np.array([1 + 1j, 1 + 3j, 3 - 1j, -3 + 3j, -3 - 3j]) / math.sqrt(10)
    assert np.allclose(lte.constellation("16qam", bits), expected)


def test_record_fixed_by_seed():
    first, again, other = lte.generate("16qam", 5), lte.generate("16qam", 5), lte.generate("16qam", 6)
    assert np.array_equal(first.envelope, again.envelope)
    assert np.array_equal(first.symbols, again.symbols)
    assert not np.allclose(first.symbols, other.symbols)
    assert (first.modulation, first.seed) == ("16qam", 5)


def test_cyclic_prefixes_copy_their_symbol_ends(slot):
    raw = lte.modulate(slot.symbols)
    start = 0
    for prefix in lte.CYCLIC_PREFIX:
        length = lte.OVERSAMPLE * prefix
        body = raw[start + length:start + length + lte.OVERSAMPLE * lte.FFT_SIZE]
        assert np.allclose(raw[start:start + length], body[-length:], atol=1e-12)
        start += length + len(body)
    assert start == len(raw) == 61440


def test_1200_subcarriers_carry_the_spread_symbols(slot):
    raw = lte.modulate(slot.symbols)
    size = lte.OVERSAMPLE * lte.FFT_SIZE
    bins = lte.subcarrier_bins(size)
    start = 0
    for row, prefix in zip(slot.symbols, lte.CYCLIC_PREFIX):
        start += lte.OVERSAMPLE * prefix
        spectrum = np.fft.fft(raw[start:start + size]) / size
        empty = np.ones(size, bool)
        empty[bins] = False
        assert np.sum(np.abs(spectrum[empty]) ** 2) < 1e-20 * np.sum(np.abs(spectrum[bins]) ** 2)
        recovered = np.fft.ifft(spectrum[bins]) * math.sqrt(lte.SUBCARRIERS)
        assert np.allclose(recovered, row, atol=1e-12)
        start += size


def test_unshaped_leakage_is_the_symbol_edges():
    # Every symbol is a rectangle of its own length, so each subcarrier spreads
    # as sinc squared. Averaged over seeds, the share outside 9.1 MHz follows.
    subcarrier = np.arange(-600, 600) * lte.SUBCARRIER_HZ
    lengths_s = (np.array(lte.CYCLIC_PREFIX) + lte.FFT_SIZE) / lte.BASE_RATE_HZ
    outside = sum(np.sum(1 - sinc_squared_integral((9.1e6 - subcarrier) * length)
                         - sinc_squared_integral((9.1e6 + subcarrier) * length)) * length
                  for length in lengths_s)
    expected = outside / (lte.SUBCARRIERS * np.sum(lengths_s))

    offset = lte.frequencies(lte.SLOT_SAMPLES, lte.RATE_HZ)
    shares = []
    for modulation in MODULATIONS:
        for seed in range(1, 9):
            power = power_spectrum(lte.modulate(lte.generate(modulation, seed).symbols))
            shares.append(np.sum(power[np.abs(offset) > 9.1e6]) / np.sum(power))
    assert expected == pytest.approx(4.1e-4, rel=0.05)
    assert np.mean(shares) == pytest.approx(expected, rel=0.15)


def test_shaped_slot_is_band_limited_so_periodic(slot):
    # Nothing above 10.5 MHz means the record repeats without a jump at its ends.
    power = power_spectrum(slot.envelope)
    offset = np.abs(lte.frequencies(len(slot.envelope), slot.rate_hz))
    assert np.sum(power[offset >= 10.5e6]) < 1e-25 * np.sum(power)
    assert np.sum(power[offset <= 9.0e6]) > 0.999 * np.sum(power)


# ----------------------------------------------------------------------------
# Clean slot
# ----------------------------------------------------------------------------

def test_clean_evm_floor(slot):
    assert lte.evm(slot.envelope, slot.rate_hz, slot) < 0.5


def test_clean_aclr(slot):
    # The shaping leaves no power above 10.5 MHz, so what remains is rounding.
    low, high = lte.aclr(slot.envelope, slot.rate_hz)
    assert low < -200 and high < -200


def test_evm_and_aclr_take_a_higher_rate(qpsk):
    spectrum = np.fft.fft(qpsk.envelope)
    half = len(spectrum) // 2
    padded = np.concatenate([spectrum[:half], np.zeros(len(spectrum), complex), spectrum[half:]])
    envelope = np.fft.ifft(padded) * 2
    assert lte.evm(envelope, 2 * qpsk.rate_hz, qpsk) == pytest.approx(lte.evm(qpsk.envelope, qpsk.rate_hz, qpsk),
                                                                       abs=0.005)
    low, high = lte.aclr(envelope, 2 * qpsk.rate_hz)
    assert low < -200 and high < -200


# ----------------------------------------------------------------------------
# Channel taken out by the equaliser
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("delay_s", [3e-9, -3e-9])
def test_gain_phase_and_delay_leave_the_floor(slot, delay_s):
    floor = lte.evm(slot.envelope, slot.rate_hz, slot)
    received = 0.63 * np.exp(1.1j) * delayed(slot.envelope, delay_s)
    assert lte.evm(received, slot.rate_hz, slot) == pytest.approx(floor, abs=0.05)


# ----------------------------------------------------------------------------
# Impairments kept by the equaliser
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("snr_db", [20.0, 30.0])
def test_white_noise_gives_its_snr(slot, snr_db):
    received = slot.envelope + white_noise(len(slot.envelope), snr_db)
    assert lte.evm(received, slot.rate_hz, slot) == pytest.approx(100 * 10 ** (-snr_db / 20), rel=0.05)


@pytest.mark.parametrize("epsilon", [0.03, 0.01 * np.exp(0.7j)])
def test_image_gives_its_rejection(slot, epsilon):
    received = slot.envelope + epsilon * np.conj(slot.envelope)
    assert lte.evm(received, slot.rate_hz, slot) == pytest.approx(100 * abs(epsilon), rel=0.05)


def test_cubic_raises_aclr_and_evm_6_db_per_doubling(slot):
    clean_evm = lte.evm(slot.envelope, slot.rate_hz, slot)
    clean_aclr = lte.aclr(slot.envelope, slot.rate_hz)
    figures = []
    for coefficient in (-0.01 + 0.002j, -0.02 + 0.004j):
        received = slot.envelope + coefficient * np.abs(slot.envelope) ** 2 * slot.envelope
        figures.append((lte.evm(received, slot.rate_hz, slot), lte.aclr(received, slot.rate_hz)))
    (evm_small, aclr_small), (evm_large, aclr_large) = figures

    assert clean_evm < evm_small < evm_large
    assert 20 * math.log10(evm_large / evm_small) == pytest.approx(6.02, abs=0.5)
    for side in (0, 1):
        assert clean_aclr[side] < aclr_small[side] < aclr_large[side]
        assert aclr_large[side] - aclr_small[side] == pytest.approx(6.02, abs=0.5)


# ----------------------------------------------------------------------------
# Adjacent channels
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("side", [-1, 1])
def test_line_in_one_adjacent_channel(qpsk, side):
    clean = lte.aclr(qpsk.envelope, qpsk.rate_hz)
    amplitude = line_amplitude_for(qpsk, -45.0)
    low, high = lte.aclr(with_line(qpsk, side * 23.456e6, amplitude), qpsk.rate_hz)
    raised, untouched = (high, low) if side > 0 else (low, high)
    assert raised == pytest.approx(-45.0, abs=0.01)
    assert max(clean) < -200 and untouched < -200


def test_adjacent_channel_edges_are_rectangular(qpsk):
    amplitude = line_amplitude_for(qpsk, -40.0)
    assert lte.aclr(with_line(qpsk, 28.998e6, amplitude), qpsk.rate_hz)[1] == pytest.approx(-40.0, abs=0.01)
    assert lte.aclr(with_line(qpsk, 29.002e6, amplitude), qpsk.rate_hz)[1] < -200
    assert lte.aclr(with_line(qpsk, -11.002e6, amplitude), qpsk.rate_hz)[0] == pytest.approx(-40.0, abs=0.01)
    assert lte.aclr(with_line(qpsk, 29.0e6, amplitude), qpsk.rate_hz)[1] == pytest.approx(-43.01, abs=0.01)


# ----------------------------------------------------------------------------
# Bad arguments
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("modulation", ["64qam", "QPSK", None, 2])
def test_unknown_modulation(modulation):
    with pytest.raises(ValueError, match="modulation"):
        lte.generate(modulation, 1)


@pytest.mark.parametrize("seed", [-1, 1.5, "1", None, True])
def test_bad_seed(seed):
    with pytest.raises(ValueError, match="seed"):
        lte.generate("qpsk", seed)


def test_bad_envelopes(qpsk):
    envelope, rate = qpsk.envelope, qpsk.rate_hz
    spoilt = envelope.copy()
    spoilt[100] = np.nan
    infinite = envelope.copy()
    infinite[5] = np.inf
    cases = [
        (envelope[:-1], rate, "whole number"),
        (envelope, 100e6, "whole number"),
        (envelope, 25e6, "(above|at least)"),
        (envelope, float("nan"), "finite"),
        (envelope, None, "rate"),
        (spoilt, rate, "not finite"),
        (infinite, rate, "not finite"),
        (envelope.reshape(2, -1), rate, "one-dimensional"),
        ("samples", rate, "complex"),
        (np.zeros(0), rate, "whole number"),
    ]
    for samples, rate_hz, message in cases:
        with pytest.raises(ValueError, match=message):
            lte.aclr(samples, rate_hz)
        with pytest.raises(ValueError, match=message):
            lte.evm(samples, rate_hz, qpsk)


def test_evm_needs_one_slot_and_its_symbols(qpsk):
    with pytest.raises(ValueError, match="exactly one slot"):
        lte.evm(np.tile(qpsk.envelope, 2), qpsk.rate_hz, qpsk)
    with pytest.raises(ValueError, match="symbols"):
        lte.evm(qpsk.envelope, qpsk.rate_hz, None)
    with pytest.raises(ValueError, match="symbols"):
        lte.evm(qpsk.envelope, qpsk.rate_hz, lte.Slot(qpsk.envelope, qpsk.rate_hz, qpsk.symbols[:6], "qpsk", 7))
    with pytest.raises(ValueError, match="signal"):
        lte.evm(np.zeros_like(qpsk.envelope), qpsk.rate_hz, qpsk)


def test_rate_bounds(qpsk):
    with pytest.raises(ValueError, match="above 58 MHz"):
        lte.aclr(np.ones(29000), 58e6)
    base = lte.to_base_rate(qpsk.envelope, qpsk.rate_hz)
    assert lte.evm(base, 30.72e6, qpsk) < 0.5


def test_aclr_of_silence_fails(qpsk):
    with pytest.raises(ValueError, match="wanted channel"):
        lte.aclr(np.zeros_like(qpsk.envelope), qpsk.rate_hz)
