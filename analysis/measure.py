"""Measurements on lightstepdac transient records"""

import math
import os

import numpy as np

FS_HZ = 3.072e6
BAND_HZ = 20e3
UNIT_STEP_V = 0.2
FULL_SCALE_V = 0.8


class MeasureError(ValueError):
    """A record that cannot give the figure asked for."""


def read_columns(path, columns):
    """Read an ngspice wrdata file: pairs of (time, value) columns."""
    try:
        empty = os.path.getsize(path) == 0
        data = None if empty else np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if empty:
        raise MeasureError(f"{path} is empty")
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {data.shape[1]} in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def cycle_means(time, value, period, start, cycles):
    """Time average of value over each whole clock cycle from start on."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if cycles < 1:
        raise MeasureError("no cycles asked for")
    end = start + cycles * period
    if time[0] > start or time[-1] < end * (1 - 1e-12):
        raise MeasureError(f"record {time[0]:.4g} to {time[-1]:.4g} s does not cover {start:.4g} to {end:.4g} s")

    # Integrate the piecewise-linear record and read it at the cycle edges
    area = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    edges = start + period * np.arange(cycles + 1)
    area_at_edges = np.interp(edges, time, area)
    return np.diff(area_at_edges) / period


def samples_at(time, value, instants):
    """Value of the piecewise-linear record at the given instants."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("sample instants lie outside the record")
    return np.interp(instants, time, value)


def blackman_harris(length):
    """Four-term Blackman-Harris window."""
    n = np.arange(length)
    a0, a1, a2, a3 = 0.35875, 0.48829, 0.14128, 0.01168
    phase = 2 * np.pi * n / length
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def sndr_db(samples, tone_bin, fs=FS_HZ, band=BAND_HZ, tone_halfwidth=3):
    """In-band SNDR of a coherent tone: window, mean removed, DC bin left out."""
    samples = np.asarray(samples, dtype=float)
    length = samples.size
    if length < 64 or not np.all(np.isfinite(samples)):
        raise MeasureError("record too short or not finite")
    last_bin = int(math.floor(band * length / fs))
    if not 1 <= tone_bin <= last_bin - tone_halfwidth - 1:
        raise MeasureError(f"tone bin {tone_bin} is not inside the band of {last_bin} bins")

    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * blackman_harris(length))) ** 2
    tone_bins = range(max(1, tone_bin - tone_halfwidth), tone_bin + tone_halfwidth + 1)
    noise_bins = [k for k in range(1, last_bin + 1) if k not in tone_bins]
    signal = spectrum[list(tone_bins)].sum()
    noise = spectrum[noise_bins].sum()
    if signal <= 0:
        raise MeasureError("no tone in the record")
    if noise <= 0:
        return math.inf
    return 10 * math.log10(signal / noise)


def element_errors_pct(readings, unit_step=UNIT_STEP_V):
    """Each element's reading against the mean of all, in percent of a unit step."""
    readings = np.asarray(readings, dtype=float)
    if readings.size != 8 or not np.all(np.isfinite(readings)):
        raise MeasureError(f"expected eight finite readings, got {readings.size}")
    return 100 * (readings - readings.mean()) / unit_step


def pole_from_step(samples, settle=2):
    """Pole p of a first-order step response sampled once a cycle.

    The differences of a first-order response shrink by p every cycle, so p is
    the least-squares ratio of consecutive differences, which needs no final value.
    A cycle mean that straddles the step mixes two levels, and the OTA slews in the
    cycles right after a large step, so the fit starts settle differences after the
    largest one.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size < 6 + settle or not np.all(np.isfinite(samples)):
        raise MeasureError("step record too short")
    steps = np.diff(samples)
    first = int(np.argmax(np.abs(steps)))
    largest = steps[first]
    if abs(largest) <= 0:
        raise MeasureError("no step in the record")
    steps = steps[first + settle:]

    # Keep differences well above the residue so the ratio stays clean
    keep = np.abs(steps) > 0.02 * abs(largest)
    steps = steps[: np.argmin(keep) if not keep.all() else keep.size]
    if steps.size < 4 or np.any(np.sign(steps) != np.sign(largest)):
        raise MeasureError("step response is not monotonic")
    before, after = steps[:-1], steps[1:]
    return float(np.dot(before, after) / np.dot(before, before))


def corner_khz(pole, fs=FS_HZ):
    """-3 dB frequency of the sampled first-order low-pass."""
    if not 0 < pole < 1:
        raise MeasureError(f"pole {pole} is not a stable low-pass")
    return fs * math.log(1 / pole) / (2 * math.pi) / 1e3


def settle_time(time, value, start, final, tolerance):
    """Time from start after which value stays within tolerance of final."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    after = time >= start
    if not after.any():
        raise MeasureError("record ends before the start")
    outside = np.abs(value[after] - final) > tolerance
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= outside.size:
        raise MeasureError("value never settles inside the record")

    # Interpolate the crossing back into the band
    t_in, t_out = time[after][last + 1], time[after][last]
    e_in = abs(value[after][last + 1] - final) - tolerance
    e_out = abs(value[after][last] - final) - tolerance
    crossing = t_out + (t_in - t_out) * e_out / (e_out - e_in) if e_out != e_in else t_in
    return crossing - start


# Tone against the ideal response to its own codes
# The record is too short to resolve the modulator's in-band quantisation noise, so the circuit's own in-band
# error is taken from the record after the fitted ideal response is removed, and the quantisation noise of the
# same modulator, tone and filter comes from a long ideal run.

SETTLED_V_PER_LEVEL = 0.1


def modulator_codes(cycles, tone_bin, record, amplitude_db=-3.0):
    """Codes of the bench's second-order nine-level modulator, NTF (1 - z^-1)^2."""
    amplitude = 10 ** (amplitude_db / 20)
    error_1 = error_2 = 0.0
    codes = np.empty(cycles, dtype=int)
    for cycle in range(cycles):
        target = amplitude * math.sin(2.0 * 3.14159265358979 * tone_bin * cycle / record) - 2.0 * error_1 + error_2
        code = min(8, max(0, math.floor((target * 8.0 + 8.0) / 2.0 + 0.5)))
        error_2, error_1 = error_1, (2.0 * code - 8.0) / 8.0 - target
        codes[cycle] = code
    return codes


def lossy_response(levels, pole):
    """Lossy integrator v[n] = p v[n-1] + (1 - p) 0.1 V N[n], started at zero."""
    levels = np.asarray(levels, dtype=float)
    gain = (1 - pole) * SETTLED_V_PER_LEVEL
    response = np.empty(levels.size)
    state = 0.0
    for n, level in enumerate(levels):
        state = pole * state + gain * level
        response[n] = state
    return response


def in_band_power(error, fs=FS_HZ, band=BAND_HZ, window=None):
    """Power of error below band, from a periodogram scaled to the exact band.

    The Blackman-Harris window suits a long record with large shaped noise above the band. A short residual
    has little of that, and its main lobe would smear the last in-band bins outside, so it takes a plain window.
    """
    error = np.asarray(error, dtype=float)
    length = error.size
    window = blackman_harris(length) if window is None else window
    spectrum = np.abs(np.fft.rfft(error * window)) ** 2 / (length * np.sum(window ** 2))
    last_bin = int(math.floor(band * length / fs))
    if last_bin < 1:
        raise MeasureError(f"a record of {length} samples does not resolve the band")
    counted = spectrum[0] + 2 * spectrum[1:last_bin + 1].sum()
    return counted * (2 * band * length / fs) / (2 * last_bin + 1)


def tone_power(samples, frequency, fs=FS_HZ):
    """Power of the sine at frequency, by a least-squares fit with an offset."""
    n = np.arange(len(samples))
    phase = 2 * np.pi * frequency / fs * n
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones(n.size)))
    weights, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return 0.5 * (weights[0] ** 2 + weights[1] ** 2), samples - basis @ weights


def quantisation_to_signal(tone_bin, record, pole, amplitude_db=-3.0, length=65536, settle=512):
    """In-band quantisation noise against the tone for the ideal chain, from a long ideal run."""
    scale = length // record
    codes = modulator_codes(settle + length, tone_bin * scale, record * scale, amplitude_db)
    response = lossy_response(2 * codes - 8, pole)[settle:]
    signal, rest = tone_power(response, FS_HZ * tone_bin / record)
    return in_band_power(rest) / signal


class ToneFit:
    """Ideal lossy-integrator response fitted to cycle means: offset, gain, pole and a one-cycle blend."""

    def __init__(self, means, codes, first, pole_range=(0.6, 0.95)):
        means = np.asarray(means, dtype=float)
        levels = 2 * np.asarray(codes, dtype=float) - 8
        if means.size < 64 or not np.all(np.isfinite(means)):
            raise MeasureError("tone record too short or not finite")
        if first < 1 or first + means.size > levels.size:
            raise MeasureError(f"codes do not cover the record ({levels.size} codes, record from {first})")
        self.means = means
        self.levels = levels
        self.first = first

        # Search the pole by golden section on the residual
        low, high = pole_range
        ratio = (math.sqrt(5) - 1) / 2
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        cost_a, cost_b = self._residual(a)[0], self._residual(b)[0]
        while high - low > 1e-7:
            if cost_a < cost_b:
                high, b, cost_b = b, a, cost_a
                a = high - ratio * (high - low)
                cost_a = self._residual(a)[0]
            else:
                low, a, cost_a = a, b, cost_b
                b = low + ratio * (high - low)
                cost_b = self._residual(b)[0]
        self.pole = (low + high) / 2
        _, self.error, self.fitted, self.weights = self._residual(self.pole)
        self.offset = self.weights[0]
        self.gain = self.weights[1] + self.weights[2]
        self.codes = np.rint((levels[self.first:self.first + means.size] + 8) / 2).astype(int)

    def _basis(self, pole):
        response = lossy_response(self.levels, pole)
        span = slice(self.first, self.first + self.means.size)
        before = slice(self.first - 1, self.first - 1 + self.means.size)
        return np.column_stack((np.ones(self.means.size), response[span], response[before]))

    def _residual(self, pole):
        basis = self._basis(pole)
        weights, *_ = np.linalg.lstsq(basis, self.means, rcond=None)
        fitted = basis @ weights
        error = self.means - fitted
        return float(np.dot(error, error)), error, fitted, weights

    def columns(self, step=1e-6):
        """What the fit can take out of a record: offset, response, blended response and a move of the pole."""
        basis = self._basis(self.pole)
        slope = (self._basis(self.pole + step) - self._basis(self.pole - step)) / (2 * step)
        return np.column_stack((basis, slope[:, 1:] @ self.weights[1:]))


def aligned_fit(means, codes, first, delays=range(5)):
    """ToneFit at the code delay, in cycles, that leaves the least residual."""
    codes = np.asarray(codes)
    fits = []
    for delay in delays:
        shifted = np.concatenate((np.full(delay, 4), codes))
        fit = ToneFit(means, shifted, first)
        fits.append((float(np.dot(fit.error, fit.error)), delay, fit))
    _, delay, fit = min(fits, key=lambda item: item[0])
    fit.delay = delay
    return fit


def in_band_error_power(error, tone_frequency, fs=FS_HZ, band=BAND_HZ):
    """In-band power of a residual: harmonics of the tone fitted as lines, the rest from the periodogram.

    A short record smears a line near the band edge across the window's main lobe, so the harmonics are taken by
    least squares. Whatever is left at the tone's own frequency belongs to the signal and is not counted.
    """
    error = np.asarray(error, dtype=float)
    n = np.arange(error.size)
    columns = []
    harmonic = 1
    while harmonic * tone_frequency < band:
        phase = 2 * np.pi * harmonic * tone_frequency / fs * n
        columns += [np.cos(phase), np.sin(phase)]
        harmonic += 1
    basis = np.column_stack(columns)
    weights, *_ = np.linalg.lstsq(basis, error, rcond=None)
    lines = 0.5 * float(np.sum(weights[2:] ** 2))
    return lines + in_band_power(error - basis @ weights, fs, band, window=np.ones(error.size))


def band_columns(length, last_bin):
    """Columns F whose projection |F^T x|^2 is the plain-window periodogram power of x in bins 0 to last_bin."""
    if not 0 <= last_bin < length // 2:
        raise MeasureError(f"bin {last_bin} is not below the Nyquist bin of {length} samples")
    n = np.arange(length)
    columns = [np.ones(length) / length]
    for k in range(1, last_bin + 1):
        phase = 2 * np.pi * k * n / length
        columns += [math.sqrt(2) * np.cos(phase) / length, math.sqrt(2) * np.sin(phase) / length]
    return np.column_stack(columns)


def tone_error(error, fit_columns, tone_frequency, fs=FS_HZ, band=BAND_HZ, density_band=3 * BAND_HZ):
    """In-band power of a tone fit's residual, read without the bias of the fit, and the variance of that reading.

    The error is taken as harmonic lines of the tone plus broadband error of density s2 (V^2 a sample):

        power = lines + free + s2 (2 band / fs - t_lines - t_free)

    The lines h >= 2 below the band are fitted by least squares together with the tone fit's own columns, and
    free is the periodogram power left in bins 0 to band after that fit. Each t is what its term reads of white
    error of unit density, so the bracket is the part of the band that the fit took out (offset, tone, pole and
    lines). s2 is the periodogram power of the residual up to density_band over what that reads of unit density.

    The reading is a quadratic form e^T M e of the record, M = W D W^T, so its variance is
    2 s2^2 tr((D W^T W)^2) from the broadband error and 4 s2 |M s|^2 from its cross term with the lines s.
    Each line enters s with the power that white error puts into its fit taken off.
    """
    error = np.asarray(error, dtype=float)
    length = error.size
    last_bin = int(math.floor(band * length / fs))
    last_density_bin = int(math.floor(density_band * length / fs))
    if last_bin < 1 or last_density_bin <= last_bin:
        raise MeasureError(f"a record of {length} samples does not resolve the band")

    # Fit the tone's harmonics below the band together with the tone fit's columns
    n = np.arange(length)
    harmonics = []
    for harmonic in range(1, int(math.ceil(band / tone_frequency))):
        phase = 2 * np.pi * harmonic * tone_frequency / fs * n
        harmonics += [np.cos(phase), np.sin(phase)]
    columns = np.column_stack([fit_columns] + harmonics)
    orthonormal, _ = np.linalg.qr(columns)
    solver = np.linalg.pinv(columns)
    weights = solver @ error
    rest = error - columns @ weights

    # Lines h >= 2
    first_line = fit_columns.shape[1] + 2
    line_rows = solver[first_line:]
    line_weights = weights[first_line:]
    line_columns = columns[:, first_line:]
    lines = 0.5 * float(np.sum(line_weights ** 2))
    lines_white = 0.5 * float(np.sum(line_rows ** 2))

    # Free in-band bins, and the broadband density over the wider band
    def projected(band_matrix):
        return band_matrix - orthonormal @ (orthonormal.T @ band_matrix)

    in_band = projected(band_columns(length, last_bin))
    free = float(np.sum((in_band.T @ rest) ** 2))
    free_white = float(np.sum(in_band ** 2))
    wide = projected(band_columns(length, last_density_bin))
    wide_white = float(np.sum(wide ** 2))
    density = float(np.sum((wide.T @ rest) ** 2)) / wide_white
    freedom = wide_white ** 2 / float(np.sum((wide.T @ wide) ** 2))
    taken = 2 * band / fs - lines_white - free_white
    power = lines + free + density * taken

    # Lines less their share of the broadband error
    shrink = np.ones(line_weights.size)
    for pair in range(0, line_weights.size, 2):
        read = 0.5 * float(np.sum(line_weights[pair:pair + 2] ** 2))
        white = 0.5 * density * float(np.sum(line_rows[pair:pair + 2] ** 2))
        shrink[pair:pair + 2] = math.sqrt(max(1 - 2 * white / read, 0.0)) if read > 0 else 0.0
    line_signal = line_columns @ (shrink * line_weights)

    # Variance of the quadratic form, with s2^2 read without the bias of its own spread
    forms = np.column_stack((line_rows.T, in_band, wide))
    scale = np.concatenate((np.full(line_rows.shape[0], 0.5), np.ones(in_band.shape[1]),
                            np.full(wide.shape[1], taken / wide_white)))
    gram = scale[:, None] * (forms.T @ forms)
    cross = forms @ (scale * (forms.T @ line_signal))
    density_squared = density ** 2 / (1 + 2 / freedom)
    variance = 2 * density_squared * float(np.trace(gram @ gram)) + 4 * density * float(np.dot(cross, cross))
    return {"power": power, "variance": variance, "lines": lines, "density": density,
            "degrees_of_freedom": freedom}


def tone_sndr(means, codes, first, tone_bin, record, amplitude_db=-3.0, density_band=3 * BAND_HZ):
    """In-band SNDR of a tone record over the whole band, its one-sigma spread, and the parts it is made of."""
    fit = aligned_fit(means, codes, first)
    if not 0.8 < fit.gain < 1.25:
        raise MeasureError(f"fitted gain {fit.gain:.4f} of the ideal response is not near 1")
    frequency = FS_HZ * tone_bin / record
    signal, _ = tone_power(fit.fitted, frequency)
    estimate = tone_error(fit.error, fit.columns(), frequency, density_band=density_band)
    error = max(estimate["power"], 0.0)
    quantisation = quantisation_to_signal(tone_bin, record, fit.pole, amplitude_db)

    # One sigma of the SNDR from the spread of the error power
    spread = 10 / math.log(10) * math.sqrt(max(estimate["variance"], 0.0)) / (quantisation * signal + error)

    # Mean error of the cycles at each code
    code_errors = {code: float(np.mean(fit.error[fit.codes == code])) for code in range(9) if np.any(fit.codes == code)}
    return {
        "sndr_db": -10 * math.log10(quantisation + error / signal),
        "sndr_spread_db": spread,
        "error_uvrms": 1e6 * math.sqrt(error),
        "lines_uvrms": 1e6 * math.sqrt(estimate["lines"]),
        "density_uv": 1e6 * math.sqrt(estimate["density"]),
        "error_dof": estimate["degrees_of_freedom"],
        "quantisation_db": -10 * math.log10(quantisation),
        "pole": fit.pole,
        "gain": fit.gain,
        "offset_v": fit.offset,
        "delay_cycles": fit.delay,
        "code_errors_v": code_errors,
    }
