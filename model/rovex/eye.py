# ------------------------------------------------------------------
# eye.py  statistical and pattern eyes from a pulse response
# ------------------------------------------------------------------
import numpy as np
from scipy.special import ndtr

BIT_TIME = 100e-12
PHASES = 100
TARGET_BER = 1e-12


class EyeError(ValueError):
    pass


# ==================================================================
# pulse response
# ==================================================================

class Pulse:
    """Single-bit response on a uniform time grid, baseline removed.

    A run that starts from a steady 0 and sends one 1 bit gives
    p(t) = v(t) - v(0), so that by superposition
    v(t) = v(0) + sum_n b_n p(t - nT) for bits b_n in {0, 1}.
    """

    def __init__(self, time, wave, bit_time=BIT_TIME):
        time = np.asarray(time, dtype=float)
        wave = np.asarray(wave, dtype=float)
        if time.ndim != 1 or time.shape != wave.shape or len(time) < 3:
            raise EyeError("pulse needs matching time and voltage columns")
        if not np.all(np.isfinite(wave)) or not np.all(np.isfinite(time)):
            raise EyeError("pulse holds a value that is not a number")
        step = np.diff(time)
        if np.any(step <= 0) or np.ptp(step) > 1e-3 * step[0]:
            raise EyeError("pulse time grid must be uniform and rising")
        if bit_time < 4 * step[0]:
            raise EyeError("pulse grid is too coarse for the bit time")
        self.time = time - time[0]
        self.wave = wave - wave[0]
        self.step = step[0]
        self.bit_time = bit_time
        if np.max(self.wave) <= 0:
            raise EyeError("pulse never rises above its baseline")

    @property
    def centre(self):
        """Middle of the span above half the peak, on the time grid."""
        peak = int(np.argmax(self.wave))
        half = self.wave[peak] / 2
        below = np.flatnonzero(self.wave[:peak] < half)
        above = np.flatnonzero(self.wave[peak:] < half)
        first = self.time[below[-1] + 1] if below.size else self.time[0]
        last = self.time[peak + above[0] - 1] if above.size else self.time[-1]
        return round((first + last) / 2 / self.step) * self.step

    def cursors(self, offsets):
        """Samples c_k(x) = p(centre + x + kT) for every offset x; column `main` holds k = 0."""
        offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
        centre = self.centre
        before = int(np.ceil((centre + np.max(np.abs(offsets))) / self.bit_time)) + 1
        after = int(np.ceil((self.time[-1] - centre + np.max(np.abs(offsets))) / self.bit_time)) + 1
        k = np.arange(-before, after + 1)
        instants = centre + offsets[:, None] + k[None, :] * self.bit_time
        samples = np.interp(instants, self.time, self.wave, left=0.0, right=0.0)
        return samples, before


def best(values):
    """Index of the largest value; the first of equal ones."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise EyeError("no finite value to choose from")
    return int(np.argmax(values))


# ==================================================================
# statistical eye
# ==================================================================

def isi_distribution(cursors, grid_step, half_range):
    """Probability of D = sum_k s_k c_k / 2, s_k = +-1 equally likely, on a grid.

    One row of cursors gives one distribution. Each cursor splits it into two
    copies shifted by +-c_k/2, rounded to the nearest bin. Rounding keeps the
    support within half a bin a cursor of the exact one, where sharing a
    shift between two bins would widen it by a bin a cursor.
    """
    cursors = np.atleast_2d(np.abs(np.asarray(cursors, dtype=float)))
    points = int(np.ceil(half_range / grid_step))
    size = 2 * points + 1
    pdf = np.zeros((len(cursors), size))
    pdf[:, points] = 1.0
    for column in cursors.T:
        shift = np.rint(column / 2 / grid_step).astype(int)
        if np.max(shift) == 0:
            continue
        if np.max(shift) > points:
            raise EyeError("ISI grid too narrow for the cursors")
        if np.all(shift == shift[0]):
            pdf = 0.5 * (np.roll(pdf, shift[0], axis=1) + np.roll(pdf, -shift[0], axis=1))
        else:
            bins = np.arange(size)[None, :]
            pdf = 0.5 * (np.take_along_axis(pdf, (bins - shift[:, None]) % size, axis=1)
                         + np.take_along_axis(pdf, (bins + shift[:, None]) % size, axis=1))
    return pdf


def gaussian_kernel(sigma, step):
    """Bin probabilities of N(0, sigma^2) on a grid of the given step, out to 10 sigma."""
    if sigma <= 0:
        return np.ones(1)
    reach = int(np.ceil(10 * sigma / step))
    edges = (np.arange(-reach, reach + 2) - 0.5) * step / sigma
    return np.diff(ndtr(edges))


def ber_map(pulse, noise_rms=0.0, phases=PHASES, grid_step=0.05e-3, span=1.5):
    """Bit error rate against sampling offset and threshold, before jitter.

    Offsets run over `span` UI about the pulse centre, and the decided bit
    stays k = 0 across them, so that jitter can later move the sampling
    instant off its own bit. For the decided bit s_0 = +-1 the sample about
    the mid level is y = s_0 c_0 / 2 + D + n, with n ~ N(0, noise_rms^2). At
    threshold v, BER(v) = 1/2 P(c_0/2 + D + n < v) + 1/2 P(-c_0/2 + D + n > v),
    and because D + n is symmetric both terms are read from its lower tail.
    """
    if noise_rms < 0:
        raise EyeError("noise must not be negative")
    count = 2 * int(round(phases * span / 2)) + 1
    offsets = (np.arange(count) - (count - 1) / 2) * pulse.bit_time / phases
    samples, main = pulse.cursors(offsets)
    others = np.delete(samples, main, axis=1)
    reach = np.max(np.sum(np.abs(others), axis=1)) / 2 + 12 * noise_rms + 4 * grid_step
    threshold_reach = np.max(np.abs(samples[:, main])) / 2 + reach
    thresholds = np.arange(-threshold_reach, threshold_reach + grid_step / 2, grid_step)
    kernel = gaussian_kernel(noise_rms, grid_step)

    pdf = isi_distribution(others, grid_step, reach)
    if len(kernel) > 1:
        pdf = np.array([np.convolve(row, kernel, mode="same") for row in pdf])
    points = (pdf.shape[1] - 1) // 2
    levels = (np.arange(pdf.shape[1]) - points) * grid_step
    below = np.cumsum(pdf, axis=1)
    ber = np.empty((count, len(thresholds)))
    for row in range(count):
        half_main = samples[row, main] / 2
        ones_low = np.interp(thresholds - half_main, levels, below[row], left=0.0, right=1.0)
        zeros_high = np.interp(-thresholds - half_main, levels, below[row], left=0.0, right=1.0)
        ber[row] = 0.5 * ones_low + 0.5 * zeros_high
    return offsets, thresholds, ber


def apply_jitter(ber, phase_step, rj_rms):
    """Gaussian sampling jitter, BER_j(v, x) = sum_tau BER(v, x - tau) g(tau), over the offset axis."""
    if rj_rms < 0:
        raise EyeError("jitter must not be negative")
    kernel = gaussian_kernel(rj_rms, phase_step)
    if len(kernel) == 1:
        return ber.copy()
    reach = (len(kernel) - 1) // 2
    if 2 * reach >= len(ber):
        raise EyeError("jitter too wide for the offset span")
    padded = np.concatenate([np.repeat(ber[:1], reach, axis=0), ber, np.repeat(ber[-1:], reach, axis=0)])
    result = np.zeros_like(ber)
    for index, weight in enumerate(kernel):
        result += weight * padded[index:index + len(ber)]
    return result


def open_extent(values, target, step):
    """Length of the open run around the lowest value, crossings interpolated in log BER."""
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    centre = int(np.argmin(values))
    if values[centre] > target:
        return 0.0
    if values[0] <= target or values[-1] <= target:
        raise EyeError("scan does not reach the closed eye")
    log_values, log_target = np.log10(values), np.log10(target)

    def edge(direction):
        index = centre
        while values[index + direction] <= target:
            index += direction
        following = index + direction
        fraction = (log_target - log_values[index]) / (log_values[following] - log_values[index])
        return (abs(index - centre) + fraction) * step

    return edge(1) + edge(-1)


def statistical_eye(pulse, noise_rms, rj_rms, target=TARGET_BER, phases=PHASES):
    """Eye height (V) at the best offset and eye width (s) at the mid level, at the target BER."""
    offsets, thresholds, ber = ber_map(pulse, noise_rms, phases)
    phase_step = offsets[1] - offsets[0]
    ber = apply_jitter(ber, phase_step, rj_rms)
    grid_step = thresholds[1] - thresholds[0]
    height = max(open_extent(row, target, grid_step) for row in ber)
    middle = int(np.argmin(np.abs(thresholds)))
    width = open_extent(ber[:, middle], target, phase_step)
    return height, width


def bathtub(pulse, noise_rms, rj_rms, phases=PHASES):
    """BER at the mid level against sampling offset from the pulse centre, in UI."""
    offsets, thresholds, ber = ber_map(pulse, noise_rms, phases)
    ber = apply_jitter(ber, offsets[1] - offsets[0], rj_rms)
    middle = int(np.argmin(np.abs(thresholds)))
    return offsets / pulse.bit_time, ber[:, middle]


# ==================================================================
# pattern eye
# ==================================================================

def prbs7(length=127, seed=0x7F):
    """x^7 + x^6 + 1, first bit the oldest of an all-ones seed."""
    state = seed & 0x7F
    if state == 0:
        raise EyeError("PRBS7 seed must not be zero")
    bits = []
    for _ in range(length):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | bit) & 0x7F
    return np.array(bits)


def pattern_wave(pulse, bits):
    """Periodic response to a repeated bit pattern, about the steady-0 level, one period."""
    bits = np.asarray(bits)
    per_bit = int(round(pulse.bit_time / pulse.step))
    if abs(per_bit * pulse.step - pulse.bit_time) > 1e-3 * pulse.step:
        raise EyeError("bit time must be a whole number of pulse steps")
    period = len(bits) * per_bit
    folded = np.zeros(period)
    for start in range(0, len(pulse.wave), period):
        piece = pulse.wave[start:start + period]
        folded[:len(piece)] += piece
    drive = np.zeros(period)
    drive[::per_bit] = bits
    return np.real(np.fft.ifft(np.fft.fft(drive) * np.fft.fft(folded))), per_bit


def pattern_eye(pulse, bits):
    """Lowest sampled 1 less highest sampled 0 at the best phase, jitter and noise off (V)."""
    bits = np.asarray(bits)
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise EyeError("pattern needs both ones and zeros")
    wave, per_bit = pattern_wave(pulse, bits)
    lag = int(round((pulse.centre - pulse.bit_time / 2) / pulse.step))
    heights = []
    for offset in range(per_bit):
        index = (np.arange(len(bits)) * per_bit + lag + offset) % len(wave)
        samples = wave[index]
        heights.append(np.min(samples[bits == 1]) - np.max(samples[bits == 0]))
    return max(heights)
