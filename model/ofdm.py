"""NR FR2 downlink-style OFDM record of 400 MHz, with its PAPR, EVM and ACLR.

Numerology 3 (120 kHz), 264 resource blocks, a 4096-point FFT at 491.52 MS/s and the
normal cyclic prefix, whose first symbol of each half-subframe is 16 kappa longer (3GPP
NR, Physical channels and modulation, section 5.3.1). Every subcarrier carries 64-QAM
(section 5.1.5) from a seeded payload. The waveform is built oversampled and is neither clipped nor filtered.
"""

import math

import numpy as np
from scipy.signal import welch

SPACING = 120e3
CARRIERS = 264 * 12
FFT = 4096
RATE = FFT * SPACING  # 491.52 MS/s
CP = 288  # samples at RATE
CP_LONG = CP + 256  # first symbol of each half-subframe
SYMBOLS_HALF_SUBFRAME = 56
CHANNEL = CARRIERS * SPACING  # 380.16 MHz
ADJACENT_OFFSET = 400e6
SEED = 28


class OfdmError(RuntimeError):
    pass


def qam64(bits):
    """NR 64-QAM mapping: six bits a symbol, unit average power."""
    bits = np.asarray(bits, int).reshape(-1, 6)
    b = 1 - 2 * bits
    real = b[:, 0] * (4 - b[:, 2] * (2 - b[:, 4]))
    imag = b[:, 1] * (4 - b[:, 3] * (2 - b[:, 5]))
    return (real + 1j * imag) / math.sqrt(42)


def carrier_bins(size):
    """FFT bins of the occupied subcarriers, lowest frequency first, for an FFT of size."""
    offsets = np.arange(CARRIERS) - CARRIERS // 2
    return offsets % size


class Record:
    """A seeded record: its waveform at RATE * oversample and the symbols it carries."""

    def __init__(self, symbols=14, oversample=4, seed=SEED):
        if symbols < 1 or oversample < 1:
            raise OfdmError("need one or more symbols and an oversampling of one or more")
        self.oversample = int(oversample)
        self.rate = RATE * self.oversample
        self.size = FFT * self.oversample
        rng = np.random.default_rng(seed)
        self.data = qam64(rng.integers(0, 2, size=(symbols, CARRIERS * 6))).reshape(symbols, CARRIERS)
        self.bins = carrier_bins(self.size)
        self.prefixes = [(CP_LONG if index % SYMBOLS_HALF_SUBFRAME == 0 else CP) * self.oversample
                         for index in range(symbols)]
        pieces = []
        for row, prefix in zip(self.data, self.prefixes):
            spectrum = np.zeros(self.size, complex)
            spectrum[self.bins] = row
            body = np.fft.ifft(spectrum) * self.size / math.sqrt(CARRIERS)
            pieces.append(np.concatenate([body[-prefix:], body]))
        self.waveform = np.concatenate(pieces)

    def demodulate(self, received):
        """Data subcarriers of a received waveform of the record's length, one row a symbol."""
        received = np.asarray(received, complex)
        if received.shape != self.waveform.shape:
            raise OfdmError(f"received {received.shape[0] if received.ndim else 0} samples, "
                            f"expected {self.waveform.size}")
        if not np.all(np.isfinite(received)):
            raise OfdmError("the received waveform is not finite")
        rows, start = [], 0
        for prefix in self.prefixes:
            start += prefix
            body = received[start:start + self.size]
            rows.append(np.fft.fft(body)[self.bins] * math.sqrt(CARRIERS) / self.size)
            start += self.size
        return np.array(rows)


# FIGURES

def papr_db(waveform, probability=None):
    """Peak over the record, or the power exceeded with the given probability (CCDF), over the mean."""
    power = np.abs(np.asarray(waveform, complex)) ** 2
    if power.size == 0 or not np.all(np.isfinite(power)) or not power.mean() > 0:
        raise OfdmError("PAPR needs a finite waveform with power")
    peak = power.max() if probability is None else np.quantile(power, 1 - probability)
    return float(10 * math.log10(peak / power.mean()))


def best_gain(received, ideal):
    """The complex gain c that fits received = c ideal best in least squares."""
    received = np.asarray(received, complex).ravel()
    ideal = np.asarray(ideal, complex).ravel()
    if received.shape != ideal.shape or received.size == 0:
        raise OfdmError("received and ideal symbols differ in number")
    if not (np.all(np.isfinite(received)) and np.all(np.isfinite(ideal))):
        raise OfdmError("non-finite symbols")
    power = np.vdot(ideal, ideal).real
    if not power > 0:
        raise OfdmError("the ideal symbols have no power")
    gain = np.vdot(ideal, received) / power
    if gain == 0:
        raise OfdmError("nothing of the ideal symbols is received")
    return gain


def evm_db(received, ideal):
    """RMS error of received / c against ideal, over the RMS of ideal, in dB."""
    gain = best_gain(received, ideal)
    ideal = np.asarray(ideal, complex).ravel()
    error = np.asarray(received, complex).ravel() / gain - ideal
    return float(10 * math.log10(np.vdot(error, error).real / np.vdot(ideal, ideal).real))


def spectrum(waveform, rate, resolution=SPACING):
    """(frequency offset in Hz, PSD in W/Hz of a 1 W-per-unit waveform), centred on the carrier."""
    waveform = np.asarray(waveform, complex)
    segment = int(round(rate / resolution))
    if waveform.size < 2 * segment or not np.all(np.isfinite(waveform)):
        raise OfdmError("the waveform is too short or not finite for the spectrum")
    frequency, density = welch(waveform, fs=rate, window="hann", nperseg=segment, noverlap=segment // 2,
                               return_onesided=False, detrend=False, scaling="density")
    order = np.argsort(frequency)
    return frequency[order], density[order]


def band_power(frequency, density, centre, width):
    inside = (frequency >= centre - width / 2) & (frequency <= centre + width / 2)
    if np.count_nonzero(inside) < 3:
        raise OfdmError(f"no spectrum between {(centre - width / 2) / 1e6:g} and {(centre + width / 2) / 1e6:g} MHz")
    step = frequency[1] - frequency[0]
    return float(np.sum(density[inside]) * step)


def aclr_db(frequency, density):
    """(worse, lower, upper) adjacent-channel power over channel power, in dB."""
    main = band_power(frequency, density, 0.0, CHANNEL)
    if not main > 0:
        raise OfdmError("the main channel has no power")
    lower = 10 * math.log10(band_power(frequency, density, -ADJACENT_OFFSET, CHANNEL) / main)
    upper = 10 * math.log10(band_power(frequency, density, ADJACENT_OFFSET, CHANNEL) / main)
    return worse(lower, upper), lower, upper


def worse(*values):
    """The worst of ACLR readings (the highest)."""
    if not values or not all(math.isfinite(value) for value in values):
        raise OfdmError("ACLR readings must be finite")
    return max(values)
