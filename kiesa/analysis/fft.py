"""Coherent FFT of a converter's codes"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

# Harmonics that THD sums, the 2nd to the 10th, each folded into the first Nyquist zone
HARMONICS = range(2, 11)

# Terms of the usual ENOB equation, ENOB = (SNDR - 1.76) / 6.02
QUANTISATION_DB = 1.76
DB_PER_BIT = 6.02


def check_coherent(points, cycles):
    """Refuse a record whose length and tone do not sample coherently.

    The tone must make an odd number of cycles, prime to the record's length,
    below the Nyquist bin, so that every sample falls on a different phase and
    the tone's power lies in one bin with no window.
    """
    if not (isinstance(points, int) and isinstance(cycles, int)):
        raise ValueError(f"points {points!r} and cycles {cycles!r} must be whole numbers")
    if points < 8 or points % 2:
        raise ValueError(f"a record of {points} points is not an even length of 8 or more")
    if not 0 < cycles < points // 2:
        raise ValueError(f"{cycles} cycles lie outside 1 to {points // 2 - 1}")
    if cycles % 2 == 0 or math.gcd(cycles, points) != 1:
        raise ValueError(f"{cycles} cycles in {points} points are not coherent: the count "
                         "must be odd and prime to the length")


def coherent_cycles(points):
    """The odd count of cycles nearest below half the record, prime to its length."""
    for cycles in range(points // 2 - 1, 0, -1):
        if cycles % 2 and math.gcd(cycles, points) == 1:
            return cycles
    raise ValueError(f"no coherent tone fits {points} points")


def read_noise(path, corner):
    """The comparator's noise in LSB rms and the passives' corner of one corner of the
    fft bench's noise table."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    entry = table.get(corner)
    if not isinstance(entry, dict):
        raise ValueError(f"{path} has no noise for the corner {corner}")
    noise, passives = entry.get("comparator_lsb"), entry.get("passives")
    if isinstance(noise, bool) or not isinstance(noise, (int, float)) or not (
            math.isfinite(noise) and noise >= 0):
        raise ValueError(f"{path}: {corner}.comparator_lsb is {noise!r}")
    if not isinstance(passives, str):
        raise ValueError(f"{path}: {corner}.passives is {passives!r}")
    return float(noise), passives


def read_codes(values, points, bits):
    """Codes of a record as integers, refusing a missing, garbled or out-of-range sample."""
    codes = list(values)
    if len(codes) != points:
        raise ValueError(f"the record holds {len(codes)} samples, not {points}")
    found = []
    for index, value in enumerate(codes):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"sample {index} is {value!r}, not a code") from None
        if not math.isfinite(number) or number != round(number):
            raise ValueError(f"sample {index} is {value!r}, not a whole code")
        if not 0 <= number < 2 ** bits:
            raise ValueError(f"sample {index} is {value!r}, outside 0 to {2 ** bits - 1}")
        found.append(int(number))
    return numpy.array(found, dtype=float)


# First words of a record that the fft bench writes
RECORD_TITLE = "# codes of the fft bench (benches/fft.py)"


def write_record(path, codes, corner, cycles):
    """Write a record's codes, one a line, under a line that names their run."""
    lines = [f"{RECORD_TITLE} at {corner}, {len(codes)} points, {cycles} cycles"]
    lines += [str(code) for code in codes]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path, bits=10):
    """The codes and cycles of a record that the fft bench wrote, refusing a garbled one."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no fft record at {path}")
    lines = path.read_text(errors="replace").splitlines()
    words = lines[0].replace(",", "").split() if lines else []
    try:
        if not lines[0].startswith(RECORD_TITLE):
            raise ValueError
        points = int(words[words.index("points") - 1])
        cycles = int(words[words.index("cycles") - 1])
    except (IndexError, ValueError):
        raise ValueError(f"{path} does not start with the fft bench's line") from None
    return read_codes(lines[1:], points, bits), cycles


def folded_bin(harmonic_bin, points):
    """Bin of the first Nyquist zone into which a harmonic's frequency folds."""
    folded = harmonic_bin % points
    return points - folded if folded > points // 2 else folded


def bin_powers(samples):
    """One-sided power of each bin, 0 to N/2, with DC set to zero.

    A bin between DC and Nyquist holds both its positive and negative
    frequencies, so a sine of amplitude A gives A^2 / 2 in its bin.
    """
    samples = numpy.asarray(samples, dtype=float)
    points = len(samples)
    spectrum = numpy.fft.rfft(samples - samples.mean())
    power = 2 * numpy.abs(spectrum) ** 2 / points ** 2
    power[0] = 0.0
    power[-1] /= 2
    return power


@dataclass(frozen=True)
class FftResult:
    """Figures of one coherent record, in dB and bit, and its spectrum in dB of the tone."""
    points: int
    cycles: int
    sndr_db: float
    sfdr_db: float
    thd_db: float
    spur_bin: int
    signal_power: float
    spectrum_db: tuple

    @property
    def enob_bit(self):
        return (self.sndr_db - QUANTISATION_DB) / DB_PER_BIT

    def figures(self):
        return {"enob_bit": self.enob_bit, "sndr_db": self.sndr_db, "sfdr_db": self.sfdr_db,
                "thd_db": self.thd_db}


def analyse(samples, cycles):
    """SNDR, SFDR, THD and ENOB of a coherent record of a sine of cycles cycles.

    The tone is the one bin at cycles, and everything else but DC is noise
    and distortion. The largest spur is the greatest bin other than DC and
    the tone, and THD sums the folded bins of the 2nd to 10th harmonics that
    fall on neither.
    """
    samples = numpy.asarray(samples, dtype=float)
    points = len(samples)
    check_coherent(points, cycles)
    if not numpy.all(numpy.isfinite(samples)):
        raise ValueError("the record holds a sample that is not a finite number")
    power = bin_powers(samples)
    signal = float(power[cycles])
    if signal <= 0 or int(numpy.argmax(power)) != cycles:
        raise ValueError(f"the largest bin is {int(numpy.argmax(power))}, not the tone's "
                         f"bin {cycles}")
    rest = float(power.sum()) - signal
    if rest <= 0:
        raise ValueError("the record holds no noise or distortion to measure")

    # Largest spur
    others = power.copy()
    others[cycles] = 0.0
    spur_bin = int(numpy.argmax(others))
    spur = float(others[spur_bin])

    # Harmonics, each folded bin once
    bins = {folded_bin(order * cycles, points) for order in HARMONICS}
    bins -= {0, cycles}
    harmonic = sum(float(power[index]) for index in bins)

    floor = signal * 1e-30
    spectrum = tuple(float(10 * math.log10(max(value, floor) / signal)) for value in power)
    return FftResult(points, cycles, 10 * math.log10(signal / rest),
                     10 * math.log10(signal / max(spur, floor)),
                     10 * math.log10(max(harmonic, floor) / signal), spur_bin, signal,
                     spectrum)


def noise_enob(amplitude_lsb, noise_lsb):
    """ENOB of a sine of the given peak amplitude in LSB against white noises in LSB rms.

    Quantisation adds 1/sqrt(12) LSB rms to the noises given.
    """
    if not amplitude_lsb > 0:
        raise ValueError(f"the amplitude is {amplitude_lsb} LSB")
    if any(not (math.isfinite(value) and value >= 0) for value in noise_lsb):
        raise ValueError(f"the noises {list(noise_lsb)} are not all finite and positive")
    total = 1 / 12 + sum(value ** 2 for value in noise_lsb)
    sndr = 10 * math.log10(amplitude_lsb ** 2 / 2 / total)
    return (sndr - QUANTISATION_DB) / DB_PER_BIT


def walden_figure(power_w, enob_bit, rate_hz):
    """Walden figure of merit in J a conversion step, P / (2^ENOB fs)."""
    if not (power_w > 0 and rate_hz > 0 and math.isfinite(enob_bit)):
        raise ValueError(f"power {power_w} W, ENOB {enob_bit} bit and rate {rate_hz} Hz")
    return power_w / (2 ** enob_bit * rate_hz)
