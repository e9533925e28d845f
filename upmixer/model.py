# ----------------------------------------------------------------------------
# model.py  behavioural model of the upconverter chain
# ----------------------------------------------------------------------------
"""The chain from baseband to the 100 ohm load, on one periodic record.

Usage: python3 -m upmixer.model parameters.json [--pa IIP3_DBM[,IIP3_DBM...]]
"""

import copy
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial
from scipy import fft

from upmixer import lte, plan, spectrum

# record
HARMONICS              = 7
SAMPLES_PER_PERIOD     = 24
GAP_PASSES             = 8
GAP_TOLERANCE          = 1e-6

# parameter file
POLYNOMIAL_TERMS       = 6
GRID_TOP_HZ            = 8e9
F_LO_TOLERANCE         = 1e-6

# sweeps
SMALL_SIGNAL_SHARE     = 1e-3
LEVEL_BISECTIONS       = 60
LEVEL_DOUBLINGS        = 40
SWEEP_LEVELS_DBM       = tuple(range(-20, 7))
COMPRESSION_STEP_DB    = 0.05
COMPRESSION_STEPS      = 800
COMPRESSION_START_DBM  = -20.0
COMPRESSION_BISECTIONS = 40

NOISE_NOTE = ("noise is an estimate: ngspice .noise with the paths held in a phase and in their gaps, "
              "weighted by the share of the period in a phase, without the LO generator's noise")

PATHS = ("i", "q")


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

@dataclass
class Parameters:
    path: str
    corner: str
    sample: object
    source: str
    f_lo: float
    polynomials: dict
    fit_range: float
    period: float
    crossings: dict
    edges: dict
    load_frequency: np.ndarray
    load_impedance: np.ndarray
    gap_conductance: float
    driver_frequency: np.ndarray
    driver_transfer: np.ndarray
    driver_input: np.ndarray
    driver_output: np.ndarray
    noise_frequency: np.ndarray
    noise_phase: np.ndarray
    noise_gap: np.ndarray
    steering: dict


class Reader:
    """Typed access to one parameter file, naming the file and key on every error."""

    def __init__(self, path, tree):
        self.path = path
        self.tree = tree

    def fail(self, key, reason):
        raise ModelError(f"{self.path}: {key}: {reason}")

    def get(self, key):
        node = self.tree
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                self.fail(key, "missing")
            node = node[part]
        return node

    def number(self, key, positive=False):
        value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, f"not a number: {value!r}")
        if not math.isfinite(value):
            self.fail(key, "not finite")
        if positive and value <= 0:
            self.fail(key, f"must be positive, is {value}")
        return float(value)

    def text(self, key):
        value = self.get(key)
        if not isinstance(value, str):
            self.fail(key, f"not a string: {value!r}")
        return value

    def numbers(self, key, length=None, minimum=1):
        value = self.get(key)
        if not isinstance(value, list):
            self.fail(key, f"not a list: {value!r}")
        if length is not None and len(value) != length:
            self.fail(key, f"holds {len(value)} values, expected {length}")
        if len(value) < minimum:
            self.fail(key, f"holds {len(value)} values, expected at least {minimum}")
        for index, item in enumerate(value):
            if isinstance(item, bool) or not isinstance(item, (int, float)):
                self.fail(f"{key}[{index}]", f"not a number: {item!r}")
            if not math.isfinite(item):
                self.fail(f"{key}[{index}]", "not finite")
        return np.array(value, dtype=float)

    def grid(self, key, minimum=2):
        values = self.numbers(key, minimum=minimum)
        if np.any(np.diff(values) <= 0):
            self.fail(key, "not ascending")
        return values


def load_parameters(path):
    path = Path(path)
    try:
        tree = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: cannot read: {error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON: {error}") from None
    reader = Reader(path, tree)

    # identity
    corner = reader.text("corner")
    source = reader.text("source")
    sample = reader.get("sample")
    if sample is not None and (isinstance(sample, bool) or not isinstance(sample, int)):
        reader.fail("sample", f"neither null nor an integer: {sample!r}")
    f_lo = reader.number("f_lo_hz", positive=True)
    if abs(f_lo / plan.F_LO - 1) > F_LO_TOLERANCE:
        reader.fail("f_lo_hz", f"{f_lo} Hz is not the plan's {plan.F_LO} Hz")

    # transconductors
    polynomials = {}
    for name in PATHS:
        key = f"paths.{name}.polynomial"
        coefficients = reader.numbers(key, length=POLYNOMIAL_TERMS)
        if coefficients[1] <= 0:
            reader.fail(key, f"a1 must be positive, is {coefficients[1]}")
        polynomials[name] = coefficients
    fit_range = reader.number("fit_range_v", positive=True)

    # LO
    period = reader.number("lo.period_s", positive=True)
    if abs(period * f_lo - 1) > 1e-3:
        reader.fail("lo.period_s", f"{period} s is not 1/f_lo_hz")
    crossings, edges = {}, {}
    for name in PATHS:
        key = f"lo.{name}.crossings_s"
        times = reader.numbers(key, length=4)
        if np.any(times < 0) or np.any(times >= period):
            reader.fail(key, "a crossing lies outside [0, period)")
        widths = np.mod(np.roll(times, -1) - times, period)
        if abs(widths.sum() - period) > 1e-6 * period:
            reader.fail(key, "crossings are not in the order of a period")
        steering = reader.numbers(f"lo.{name}.edges_s", length=4)
        if np.any(steering < 0):
            reader.fail(f"lo.{name}.edges_s", "an edge is negative")
        if np.any((steering + np.roll(steering, -1)) / 2 > widths):
            reader.fail(f"lo.{name}.edges_s", "two edges overlap within one segment")
        crossings[name] = times / period
        edges[name] = steering / period

    # The quads' steering as measured on the core, where given, stands for
    # the trapezoids in the path's current, handover charge included.
    measured = {}
    for name in PATHS:
        if "steering_re" not in reader.get(f"lo.{name}"):
            continue
        real = reader.numbers(f"lo.{name}.steering_re", length=HARMONICS + 1)
        imaginary = reader.numbers(f"lo.{name}.steering_im", length=HARMONICS + 1)
        measured[name] = real + 1j * imaginary

    # load
    load_frequency = reader.grid("load.frequency_hz")
    if load_frequency[0] != 0:
        reader.fail("load.frequency_hz", "first point is not DC")
    if load_frequency[-1] < GRID_TOP_HZ:
        reader.fail("load.frequency_hz", f"ends below {GRID_TOP_HZ:.3g} Hz")
    count = len(load_frequency)
    load_impedance = (reader.numbers("load.impedance_re_ohm", length=count)
                      + 1j * reader.numbers("load.impedance_im_ohm", length=count))
    if load_impedance[0].imag != 0 or load_impedance[0].real <= 0:
        reader.fail("load.impedance_re_ohm", "DC impedance must be real and positive")
    gap_conductance = reader.number("load.gap_conductance_s")
    if gap_conductance < 0:
        reader.fail("load.gap_conductance_s", "negative")

    # driver
    driver_frequency = reader.grid("driver.frequency_hz")
    if driver_frequency[0] < 0:
        reader.fail("driver.frequency_hz", "negative frequency")
    if driver_frequency[-1] < GRID_TOP_HZ:
        reader.fail("driver.frequency_hz", f"ends below {GRID_TOP_HZ:.3g} Hz")
    count = len(driver_frequency)
    driver_transfer = (reader.numbers("driver.transfer_re", length=count)
                       + 1j * reader.numbers("driver.transfer_im", length=count))
    driver_input = reader.grid("driver.input_v", minimum=3)
    if driver_input[0] <= 0:
        reader.fail("driver.input_v", "amplitudes must be positive")
    driver_output = reader.numbers("driver.output_v", length=len(driver_input))
    if np.any(driver_output <= 0):
        reader.fail("driver.output_v", "amplitudes must be positive")

    # noise
    noise_frequency = reader.numbers("noise.frequency_hz", length=2)
    if not 0 < noise_frequency[1] < noise_frequency[0]:
        reader.fail("noise.frequency_hz", "expected the wanted line, then the receive frequency below it")
    noise_phase = reader.numbers("noise.phase_v2_hz", length=2)
    noise_gap = reader.numbers("noise.gap_v2_hz", length=2)
    for key, values in (("noise.phase_v2_hz", noise_phase), ("noise.gap_v2_hz", noise_gap)):
        if np.any(values <= 0):
            reader.fail(key, "densities must be positive")

    return Parameters(str(path), corner, sample, source, f_lo, polynomials, fit_range, period,
                      crossings, edges, load_frequency, load_impedance, gap_conductance,
                      driver_frequency, driver_transfer, driver_input, driver_output,
                      noise_frequency, noise_phase, noise_gap, measured)


# ----------------------------------------------------------------------------
# LO waves
# ----------------------------------------------------------------------------

@dataclass
class Wave:
    """A periodic wave of linear handovers: each at a time, to a level, over an edge (in periods)."""
    times: np.ndarray
    levels: np.ndarray
    edges: np.ndarray

    def magnitude(self):
        return Wave(self.times, np.abs(self.levels), self.edges)

    def mean(self):
        widths = np.mod(np.roll(self.times, -1) - self.times, 1.0)
        return float(np.sum(widths * self.levels))

    def phase_share(self):
        return self.magnitude().mean()


def three_level(crossings, edges):
    return Wave(np.asarray(crossings, float), np.array([1.0, 0.0, -1.0, 0.0]), np.asarray(edges, float))


def fifty_percent(wave):
    """An ideal 50 % wave centred on the positive phase, each handover taking the mean of the two edges it replaces."""
    times, edges = wave.times, wave.edges
    centre = times[0] + 0.5 * np.mod(times[1] - times[0], 1.0)
    rising = np.mod(centre - 0.25, 1.0)
    falling = np.mod(centre + 0.25, 1.0)
    return Wave(np.array([rising, falling]), np.array([1.0, -1.0]),
                np.array([(edges[3] + edges[0]) / 2, (edges[1] + edges[2]) / 2]))


def fourier(wave, harmonics=HARMONICS):
    """Complex Fourier coefficients c_0 .. c_K of the wave, in closed form.

    The derivative is a train of rectangles of area equal to each step, so
    c_n = sum_j step_j exp(-j 2 pi n t_j) sinc(n edge_j) / (j 2 pi n).
    """
    steps = wave.levels - np.roll(wave.levels, 1)
    order = np.arange(1, harmonics + 1)[:, None]
    derivative = np.sum(steps * np.exp(-2j * np.pi * order * wave.times) * np.sinc(order * wave.edges), axis=1)
    coefficients = np.empty(harmonics + 1, complex)
    coefficients[0] = wave.mean()
    coefficients[1:] = derivative / (2j * np.pi * order[:, 0])
    return coefficients


def gap_indicator(wave, harmonics=HARMONICS):
    """Coefficients of gamma = 1 - |S|, which is 1 in the gaps and 0 in either phase."""
    coefficients = -fourier(wave.magnitude(), harmonics)
    coefficients[0] += 1
    return coefficients


def tile(coefficients, samples):
    """One LO period of the wave on the record's grid, from its coefficients."""
    if len(coefficients) > samples // 2:
        raise ModelError(f"{len(coefficients) - 1} harmonics do not fit {samples} samples a period")
    spectrum_half = np.zeros(samples // 2 + 1, complex)
    spectrum_half[:len(coefficients)] = samples * coefficients
    return fft.irfft(spectrum_half, samples)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def interpolate(frequency, grid, values):
    return np.interp(frequency, grid, values.real) + 1j * np.interp(frequency, grid, values.imag)


def fit_driver(params):
    """b3 and b5 of F(x) = x + b3 x^3 + b5 x^5 from the large-signal sweep, by least squares."""
    gain = abs(interpolate(params.f_lo, params.driver_frequency, params.driver_transfer))
    amplitude = params.driver_input
    compressed = params.driver_output / gain
    basis = np.column_stack([0.75 * amplitude ** 3, 0.625 * amplitude ** 5])
    (b3, b5), *_ = np.linalg.lstsq(basis, compressed - amplitude, rcond=None)
    return float(b3), float(b5)


def amplitude_for(level_dbm, load=plan.LOAD_OHM):
    return math.sqrt(2 * load * 1e-3 * 10 ** (level_dbm / 10))


def power_dbm(mean_square, load=plan.LOAD_OHM):
    return 10 * math.log10(mean_square / load / 1e-3) if mean_square > 0 else -math.inf


def periodic_product(wave_tile, record):
    """A wave of one LO period times a record of whole LO periods."""
    samples = len(wave_tile)
    return (record.reshape(-1, samples) * wave_tile).ravel()


# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------

class Chain:
    def __init__(self, params, samples_per_period=SAMPLES_PER_PERIOD, harmonics=HARMONICS):
        # The gap product doubles the band, so the record must hold three bands to keep its alias out.
        band = harmonics + 0.5
        if samples_per_period <= 3 * band:
            raise ModelError(f"{samples_per_period} samples a period alias the gap product of "
                             f"{harmonics} LO harmonics, at least {math.floor(3 * band) + 1} are needed")
        self.params = params
        self.samples = samples_per_period
        self.harmonics = harmonics
        self.band_hz = band * params.f_lo
        self.polynomials = dict(params.polynomials)
        self.waves = {name: three_level(params.crossings[name], params.edges[name]) for name in PATHS}
        self.steering = dict(params.steering)
        if self.steering and harmonics != HARMONICS:
            raise ModelError(f"the measured steering holds {HARMONICS} harmonics, not {harmonics}")
        self.gap_conductance = params.gap_conductance
        self.b3, self.b5 = fit_driver(params)
        self.driver_gain = abs(interpolate(params.f_lo, params.driver_frequency, params.driver_transfer))
        self.iip3_amplitude = None
        self._refresh()

    def _refresh(self):
        self.switching = {name: tile(self.coefficients(name, wave), self.samples) for name, wave in self.waves.items()}
        self.gaps = {name: tile(gap_indicator(wave, self.harmonics), self.samples)
                     for name, wave in self.waves.items()}
        self.z_dc = self.params.load_impedance[0].real
        self._responses = {}
        self._small_signal = None

    def coefficients(self, name, wave):
        """The path's switching wave: the crossings' trapezoids, with measured harmonics above the fundamental.

        The steering runs hold both paths at one DC offset and put the I and Q
        fundamentals about 4 degrees further apart than the crossings do, which
        the whole circuit's image rejection does not show (57.7 dB at tt in the
        tone bench). So DC and the fundamental keep the crossings, and only the
        harmonics from the second up, handover charge included, are measured.
        """
        coefficients = fourier(wave, self.harmonics)
        if name in self.steering:
            coefficients[2:] = self.steering[name][2:]
        return coefficients

    # variants
    def duty50(self):
        chain = copy.copy(self)
        chain.waves = {name: fifty_percent(wave) for name, wave in self.waves.items()}
        chain.steering = {}
        # A 50 % quad has no dump pair, so its gap term goes with the gaps.
        chain.gap_conductance = 0.0
        chain._refresh()
        return chain

    def with_pa(self, iip3_dbm):
        chain = copy.copy(self)
        chain.iip3_amplitude = amplitude_for(iip3_dbm)
        chain._refresh()
        return chain

    def without_mismatch(self):
        chain = copy.copy(self)
        mean = (self.polynomials["i"] + self.polynomials["q"]) / 2
        mean[0] = 0.0
        chain.polynomials = {name: mean.copy() for name in PATHS}
        chain._refresh()
        return chain

    # load and driver on the record's bins, zero above the model's band
    def _response(self, count, spacing):
        # Only the latest record length is kept, because an LTE record's bins take about 150 MB.
        key = (count, spacing)
        if key not in self._responses:
            frequency = np.arange(count // 2 + 1) * spacing
            inside = frequency < self.band_hz
            load = np.where(inside, interpolate(frequency, self.params.load_frequency, self.params.load_impedance), 0)
            driver = np.where(inside, interpolate(frequency, self.params.driver_frequency,
                                                  self.params.driver_transfer), 0)
            load[0] = load[0].real
            driver[0] = driver[0].real
            self._responses = {key: (load, driver)}
        return self._responses[key]

    def run(self, input_i, input_q, duration):
        """Output record at the 100 ohm load for baseband records of whole LO periods."""
        count = len(input_i)
        load, driver = self._response(count, 1 / duration)

        # transconductors and quads
        current = np.zeros(count)
        for name, voltage in (("i", input_i), ("q", input_q)):
            transconductor = polynomial.polyval(voltage, self.polynomials[name])
            current += periodic_product(self.switching[name], transconductor)
        current /= self.z_dc

        # core output, with the dump halves across it in the gaps
        drive = load * fft.rfft(current)
        core = fft.irfft(drive, count)
        if self.gap_conductance > 0:
            for _ in range(GAP_PASSES):
                shunt = self.gap_conductance * periodic_product(self.gaps["i"] + self.gaps["q"], core)
                update = fft.irfft(drive - load * fft.rfft(shunt), count)
                correction = np.max(np.abs(update - core))
                core = update
            scale = np.max(np.abs(core))
            if correction > GAP_TOLERANCE * scale:
                raise ModelError(f"gap loop moved by {correction / scale:.2e} of the swing in its last pass")

        # driver and amplifier
        # The driver compresses on its drain swing, so its nonlinearity acts on
        # the output, where the output network has already cut 3fLO - fBB.
        linear = fft.irfft(driver * fft.rfft(core), count)
        swing = linear / self.driver_gain
        output = self.driver_gain * (swing + self.b3 * swing ** 3 + self.b5 * swing ** 5)
        if self.iip3_amplitude is not None:
            output = output - (4 / 3) * output ** 3 / self.iip3_amplitude ** 2
        return output

    # ------------------------------------------------------------------------
    # Tone
    # ------------------------------------------------------------------------

    def _tone_record(self, amplitude_v):
        count = plan.BIN_LO * self.samples
        phase = 2 * np.pi * np.arange(count) / count
        output = self.run(amplitude_v * np.cos(phase), amplitude_v * np.sin(phase), plan.T_BB)
        found = spectrum.lines(output, [plan.BIN_CIM3, plan.BIN_IMAGE, plan.BIN_LO, plan.BIN_WANTED, plan.BIN_LO3])
        step = {"input": amplitude_v, "wanted": found[plan.BIN_WANTED], "image": found[plan.BIN_IMAGE],
                "lo": found[plan.BIN_LO], "cim3": found[plan.BIN_CIM3], "lo3": found[plan.BIN_LO3]}
        return step, output

    def tone(self, amplitude_v):
        step, output = self._tone_record(amplitude_v)
        count = len(output)
        amplitudes = 2 * np.abs(fft.rfft(output)) / count
        amplitudes[0] /= 2
        return {
            "input_v": amplitude_v,
            "output_dbm": spectrum.dbm(step["wanted"]),
            "gain_db": spectrum.gain_db(step),
            "image_dbc": spectrum.relative(step, "image"),
            "loft_dbc": spectrum.relative(step, "lo"),
            "cim3_dbc": spectrum.relative(step, "cim3"),
            "lo3_dbc": spectrum.relative(step, "lo3"),
            "extrapolated": amplitude_v > self.params.fit_range,
            "spectrum": (np.arange(len(amplitudes)) * plan.F_BB, amplitudes),
        }

    def wanted(self, amplitude_v):
        return self._tone_record(amplitude_v)[0]["wanted"]

    def small_signal_gain(self):
        if self._small_signal is None:
            amplitude = SMALL_SIGNAL_SHARE * self.params.fit_range
            self._small_signal = self.wanted(amplitude) / amplitude
        return self._small_signal

    def input_for_level(self, level_dbm):
        target = amplitude_for(level_dbm)
        low, high = 0.0, target / self.small_signal_gain()
        for _ in range(LEVEL_DOUBLINGS):
            if self.wanted(high) >= target:
                break
            low, high = high, 2 * high
        else:
            raise ModelError(f"no input reaches {level_dbm} dBm at the output")
        for _ in range(LEVEL_BISECTIONS):
            middle = (low + high) / 2
            if self.wanted(middle) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def sweep(self, levels_dbm=SWEEP_LEVELS_DBM):
        gain = self.small_signal_gain()
        return [self.tone(amplitude_for(level) / gain) for level in levels_dbm]

    def op1db(self):
        """Output level at which the gain has dropped 1 dB from small signal, first crossing of a fine sweep."""
        gain = self.small_signal_gain()
        start = amplitude_for(COMPRESSION_START_DBM) / gain
        step = 10 ** (COMPRESSION_STEP_DB / 20)

        def drop(amplitude):
            return 20 * math.log10(gain / self.wanted(amplitude) * amplitude)

        low = start
        for index in range(1, COMPRESSION_STEPS + 1):
            high = start * step ** index
            if drop(high) >= plan.COMPRESSION_DB:
                break
            low = high
        else:
            raise ModelError(f"no 1 dB compression within {COMPRESSION_STEPS * COMPRESSION_STEP_DB:.0f} dB "
                             f"above {COMPRESSION_START_DBM} dBm")
        for _ in range(COMPRESSION_BISECTIONS):
            middle = math.sqrt(low * high)
            if drop(middle) < plan.COMPRESSION_DB:
                low = middle
            else:
                high = middle
        return self.tone(math.sqrt(low * high))["output_dbm"]

    # ------------------------------------------------------------------------
    # Noise estimate
    # ------------------------------------------------------------------------

    def noise(self, level_dbm=plan.LEVEL_DBM):
        share = np.mean([self.waves[name].phase_share() for name in PATHS])
        params = self.params
        density = params.noise_gap + share * (params.noise_phase - params.noise_gap)
        wanted, receive = (power_dbm(value) for value in density)
        return {
            "wanted_dbm_hz": wanted,
            "receive_dbm_hz": receive,
            "wanted_dbc_hz": wanted - level_dbm,
            "receive_dbc_hz": receive - level_dbm,
            "phase_share": float(share),
            "note": NOISE_NOTE,
        }

    # ------------------------------------------------------------------------
    # LTE
    # ------------------------------------------------------------------------

    def lte(self, modulation, level_dbm=plan.LEVEL_DBM, seed=1):
        slot = lte.generate(modulation, seed)
        length = len(slot.envelope)
        duration = length / slot.rate_hz
        periods = round(self.params.f_lo * duration)
        if abs(periods - self.params.f_lo * duration) > 1e-6:
            raise ModelError(f"the slot of {duration * 1e3:.4f} ms is not a whole number of LO periods")
        count = periods * self.samples

        # baseband at the small-signal scale of the level, onto the model's grid
        scale = amplitude_for(level_dbm) / self.small_signal_gain()
        coefficients = fft.fft(scale * slot.envelope) / length
        half = length // 2
        positive = coefficients[:half]
        mirrored = np.conj(coefficients[(-np.arange(half)) % length])
        inputs = []
        for part in ((positive + mirrored) / 2, (positive - mirrored) / 2j):
            padded = np.zeros(count // 2 + 1, complex)
            padded[:half] = count * part
            inputs.append(fft.irfft(padded, count))
        del coefficients, positive, mirrored, padded

        extrapolated = max(np.max(np.abs(voltage)) for voltage in inputs) > self.params.fit_range
        output = self.run(inputs[0], inputs[1], duration)
        del inputs

        # complex envelope around the carrier
        lines = fft.rfft(output) / count
        del output
        offsets = np.arange(-half, half)
        selected = 2 * lines[periods + offsets]
        del lines
        envelope = fft.ifft(np.fft.ifftshift(selected)) * length

        low, high = lte.aclr(envelope, slot.rate_hz)
        return {
            "aclr_low_db": low,
            "aclr_high_db": high,
            "evm_pct": lte.evm(envelope, slot.rate_hz, slot),
            "output_dbm": power_dbm(np.mean(np.abs(envelope) ** 2) / 2),
            "extrapolated": bool(extrapolated),
            "spectrum": (self.params.f_lo + offsets / duration, np.abs(selected)),
        }


# ----------------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------------

def pa_comparison(chain, iip3_dbm, level_dbm=plan.LEVEL_DBM):
    """CIM3 and 3fLO - fBB after an amplifier of the given IIP3, for this LO and a 50 % LO.

    Each LO drives the amplifier input at the same level, so the two differ
    only in what the upconverter hands it.
    """
    result = {}
    for name, variant in (("33", chain), ("50", chain.duty50())):
        step = variant.with_pa(iip3_dbm).tone(variant.input_for_level(level_dbm))
        result[f"cim3_{name}_dbc"] = step["cim3_dbc"]
        result[f"lo3_{name}_dbc"] = step["lo3_dbc"]
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 3) or (len(argv) == 3 and argv[1] != "--pa"):
        print("usage: python3 -m upmixer.model parameters.json [--pa IIP3_DBM[,IIP3_DBM...]]", file=sys.stderr)
        return 2
    try:
        chain = Chain(load_parameters(argv[0]))
        if len(argv) == 3:
            levels = [float(value) for value in argv[2].split(",")]
            rows = [(level, pa_comparison(chain, level)) for level in levels]
        else:
            step = chain.tone(chain.input_for_level(plan.LEVEL_DBM))
            noise = chain.noise()
            figures = {
                "gain_db": step["gain_db"],
                "image_dbc": step["image_dbc"],
                "loft_dbc": step["loft_dbc"],
                "cim3_dbc": step["cim3_dbc"],
                "lo3_dbc": step["lo3_dbc"],
                "op1db_dbm": chain.op1db(),
                "noise_wanted_dbc_hz": noise["wanted_dbc_hz"],
                "noise_receive_dbc_hz": noise["receive_dbc_hz"],
            }
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if len(argv) == 3:
        print(f"* model, {plan.LEVEL_DBM} dBm at the amplifier input, parameters {argv[0]}")
        print("| Amplifier IIP3 (dBm) | CIM3, 33 % (dBc) | CIM3, 50 % (dBc) | CIM3 margin (dB) |"
              " 3fLO - fBB, 33 % (dBc) | 3fLO - fBB, 50 % (dBc) |")
        print("|---|---|---|---|---|---|")
        for level, row in rows:
            print(f"| {level:+.0f} | {row['cim3_33_dbc']:.1f} | {row['cim3_50_dbc']:.1f} | "
                  f"{row['cim3_50_dbc'] - row['cim3_33_dbc']:.1f} | {row['lo3_33_dbc']:.1f} | {row['lo3_50_dbc']:.1f} |")
        return 0
    print(f"* figures at {plan.LEVEL_DBM} dBm output, input {step['input_v'] * 1e3:.2f} mV")
    print(f"* {noise['note']}")
    return spectrum.print_figures("model", figures)


if __name__ == "__main__":
    sys.exit(main())
