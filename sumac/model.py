"""Write failures, bit error rate and PSNR of SUMAC from its fitted block figures."""

import math

import numpy

BITS = 8
CODES = 8
LAST_CODE = CODES - 1
SUPPLIES = (1.4, 1.8)
TEMPERATURES = (0.0, 85.0)


class ModelError(Exception):
    pass


# Interpolation over the ranges

def interpolate(ends, vdd, temp):
    """Bilinear in supply and temperature between values at the range ends.

    ends[i][j] is the value (a number or an array) at SUPPLIES[i] and TEMPERATURES[j].
    """
    ends = numpy.asarray(ends, dtype=float)
    if ends.shape[:2] != (2, 2):
        raise ModelError(f"range-end values need a 2 x 2 layout, got {ends.shape[:2]}")
    if not numpy.all(numpy.isfinite(ends)):
        raise ModelError("a range-end value is missing")
    x = (vdd - SUPPLIES[0]) / (SUPPLIES[1] - SUPPLIES[0])
    y = (temp - TEMPERATURES[0]) / (TEMPERATURES[1] - TEMPERATURES[0])
    low = ends[0, 0] + (ends[0, 1] - ends[0, 0]) * y
    high = ends[1, 0] + (ends[1, 1] - ends[1, 0]) * y
    return low + (high - low) * x


def interpolate_time(ends, vdd, temp):
    """A time interpolated through its reciprocal, a rate.

    Write and delay times go roughly as one over the drive current, which is far closer to linear
    in supply than the times themselves (b0 at ss: 843 ps at 1.4 V and 475 ps at 1.8 V, where a
    straight line in time puts 1.6 V about 7% too slow).
    """
    ends = numpy.asarray(ends, dtype=float)
    if numpy.any(ends <= 0):
        raise ModelError("a time at a range end is not positive")
    return 1.0 / interpolate(1.0 / ends, vdd, temp)


def at_edge(edges, values, edge):
    """Linear in the wordline edge between the two edges the cell was fitted at."""
    (first, second), values = edges, numpy.asarray(values, dtype=float)
    if second == first:
        raise ModelError("the cell must be fitted at two different edges")
    return values[0] + (values[1] - values[0]) * (edge - first) / (second - first)


# Write failure

def normal_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def write_failure(mu, sigma, pulse, spread):
    """P_fail = 1 - Phi((p - mu) / sqrt(sigma^2 + s^2)) for one bit position and one code."""
    spread_total = math.hypot(sigma, spread)
    if not spread_total > 0:
        raise ModelError("write failure needs a non-zero spread")
    return normal_cdf(-(pulse - mu) / spread_total)


def failure_table(mu, sigma, pulses, spreads):
    """P_fail[b][k] over every bit position and code."""
    return numpy.array([[write_failure(mu[b], sigma[b], pulses[k], spreads[k]) for k in range(len(pulses))]
                        for b in range(len(mu))])


# Calibration as the controller does it

def first_passing_code(pulses, minimum):
    """First code whose pulse reaches the replica's minimum passing pulse, or None."""
    for code, pulse in enumerate(pulses):
        if pulse >= minimum:
            return code
    return None


def kept_code(first_pass):
    """First passing code plus one step, saturating at 7; code 7 when none passes."""
    if first_pass is None:
        return LAST_CODE
    return min(first_pass + 1, LAST_CODE)


# Sense errors

def sense_error_rate(margin_one, margin_zero, offset_mean, offset_sigma, noise_sigma):
    """Mean error rate of a read over both stored values.

    Margins are RBL and DRBL apart at sense enable, positive in the direction that reads right.
    The offset is RBL minus DRBL at the decision threshold. A stored 1 reads wrong when the
    offset lies below -margin_one, and a stored 0 when it lies above margin_zero.
    """
    spread = math.hypot(offset_sigma, noise_sigma)
    if not spread > 0:
        raise ModelError("sense errors need a non-zero offset or noise")
    one = normal_cdf((-margin_one - offset_mean) / spread)
    zero = normal_cdf((offset_mean - margin_zero) / spread)
    return 0.5 * (one + zero)


# Bit errors

def bit_error_rate(write_fail, sense_error):
    """A read that differs from the last bit written, for random data.

    A write changes the bit half the time, and only then can a failed write leave a wrong bit.
    """
    stale = 0.5 * write_fail
    return stale * (1.0 - sense_error) + (1.0 - stale) * sense_error


# Images and PSNR

def test_images(seed=1, size=64):
    """Seeded 8-bit test images: a gradient, edges and a texture."""
    rng = numpy.random.default_rng(seed)
    column = numpy.arange(size)
    gradient = numpy.tile(numpy.round(column * 255.0 / (size - 1)), (size, 1))
    blocks = (column[:, None] // 8 + column[None, :] // 8) % 2
    levels = rng.integers(0, 256, size=4)
    edges = numpy.where(blocks == 1, levels[0], levels[1])
    edges[size // 2:, :] = numpy.where(blocks[size // 2:, :] == 1, levels[2], levels[3])
    noise = rng.normal(0.0, 1.0, (size + 4, size + 4))
    kernel = numpy.ones(5) / 5.0
    smooth = numpy.apply_along_axis(lambda row: numpy.convolve(row, kernel, mode="valid"), 1, noise)
    smooth = numpy.apply_along_axis(lambda col: numpy.convolve(col, kernel, mode="valid"), 0, smooth)
    texture = numpy.clip(128.0 + 180.0 * smooth, 0, 255)
    return [image.astype(numpy.uint8) for image in (gradient, edges, numpy.round(texture))]


def expected_mse(image, previous, write_fail, sense_error):
    """Mean squared error of an image written over the previous one and read back.

    Each bit b reads wrong with probability q_b: a failed write (P_fail[b]) keeps the old bit
    where it differs, and a sense error flips the bit read. Bit errors are independent, so the
    pixel error e = sum 2^b s_b E_b has E[e^2] = sum 4^b q_b (1 - q_b) + (sum 2^b s_b q_b)^2,
    with s_b = +1 for a written 0 and -1 for a written 1.
    """
    image = numpy.asarray(image, dtype=numpy.int64)
    previous = numpy.asarray(previous, dtype=numpy.int64)
    if image.shape != previous.shape:
        raise ModelError("an image and the one before it must have one shape")
    variance = numpy.zeros(image.shape)
    mean = numpy.zeros(image.shape)
    for bit in range(BITS):
        written = (image >> bit) & 1
        changed = written ^ ((previous >> bit) & 1)
        stale = write_fail[bit] * changed
        wrong = stale * (1.0 - sense_error) + (1.0 - stale) * sense_error
        variance += 4.0 ** bit * wrong * (1.0 - wrong)
        mean += 2.0 ** bit * (1 - 2 * written) * wrong
    return float(numpy.mean(variance + mean ** 2))


def psnr(mse):
    """PSNR = 10 log10(255^2 / MSE) in dB."""
    if not mse > 0:
        raise ModelError(f"PSNR needs a positive mean squared error, got {mse}")
    return 10.0 * math.log10(255.0 ** 2 / mse)


def worst_psnr(images, write_fail, sense_error):
    """Lowest PSNR over the images, each written over the one before it in turn."""
    values = [psnr(expected_mse(image, images[index - 1], write_fail, sense_error))
              for index, image in enumerate(images)]
    return min(values)


# Fitted figures at one point of the ranges

class Point:
    """The fitted block figures interpolated to one supply and temperature."""

    def __init__(self, fit, vdd, temp):
        self.vdd = vdd
        self.temp = temp
        self.far_edge = float(interpolate_time(fit["far_edge_ps"], vdd, temp))
        self.far_delay = float(interpolate_time(fit["far_delay_ps"], vdd, temp))
        self.pulses = interpolate_time(fit["pulse_ps"], vdd, temp)
        self.spreads = interpolate(fit["pulse_spread_ps"], vdd, temp)
        cell_mu = interpolate_time(fit["cell_mu_ps"], vdd, temp)
        cell_sigma = interpolate(fit["cell_sigma_ps"], vdd, temp)
        edges = fit["cell_edges_ps"]
        self.mu = at_edge(edges, cell_mu, self.far_edge)
        self.sigma = at_edge(edges, cell_sigma, self.far_edge)
        self.margin_one = float(interpolate(fit["margin_one_mv"], vdd, temp))
        self.margin_zero = float(interpolate(fit["margin_zero_mv"], vdd, temp))
        self.offset_mean = float(interpolate(fit["offset_mean_mv"], vdd, temp))
        self.offset_sigma = float(interpolate(fit["offset_sigma_mv"], vdd, temp))
        self.noise_sigma = float(interpolate(fit["noise_mv"], vdd, temp))

    def replica_pulse(self):
        """Far-end b0 replica's minimum passing pulse, in ps."""
        return float(self.mu[0])

    def first_pass(self):
        return first_passing_code(self.pulses, self.replica_pulse())

    def kept(self):
        return kept_code(self.first_pass())

    def write_failures(self):
        return failure_table(self.mu, self.sigma, self.pulses, self.spreads)

    def sense_error(self):
        return sense_error_rate(self.margin_one, self.margin_zero, self.offset_mean, self.offset_sigma,
                                self.noise_sigma)

    def bit_errors(self, code):
        failures = self.write_failures()[:, code]
        sense = self.sense_error()
        return [bit_error_rate(failures[bit], sense) for bit in range(BITS)]

    def psnr(self, code, images=None):
        images = test_images() if images is None else images
        return worst_psnr(images, self.write_failures()[:, code], self.sense_error())


def pulse_error_pct(predicted, reference):
    """Model against the transistors, absolute, in percent of the transistors' figure."""
    if not reference > 0:
        raise ModelError(f"the reference pulse must be positive, got {reference}")
    return abs(predicted - reference) / reference * 100.0
