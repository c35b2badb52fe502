"""Coherent FFT analysis"""

import math
from pathlib import Path

import numpy
import pytest

from kiesa.analysis.fft import (analyse, check_coherent, coherent_cycles, folded_bin,
                                noise_enob, read_codes, read_noise, read_record, walden_figure,
                                write_record)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

POINTS = 1024
CYCLES = 511


def tone(points, cycles, amplitude, harmonics=None, phase=0.3):
    """A sine of cycles cycles in points samples, with optional harmonics {order: amplitude}."""
    index = numpy.arange(points)
    wave = amplitude * numpy.sin(2 * math.pi * cycles * index / points + phase)
    for order, size in (harmonics or {}).items():
        wave += size * numpy.sin(2 * math.pi * order * cycles * index / points + 0.7 * order)
    return wave


def quantised(bits, points, cycles, backoff_db):
    """Codes of an ideal converter of the given resolution for a tone below full scale."""
    full = 2 ** bits
    amplitude = full / 2 * 10 ** (-backoff_db / 20)
    return numpy.floor(tone(points, cycles, amplitude) + full / 2)


@pytest.mark.parametrize("bits", [8, 10, 12])
def test_quantised_sine_gives_its_resolution(bits):
    # An ideal quantiser with a tone 0.5 dB below full scale has
    # ENOB = bits - 0.5 / 6.02 with the ENOB equation's rounded terms
    codes = quantised(bits, POINTS, CYCLES, 0.5)
    result = analyse(codes, CYCLES)
    expected = bits - 0.5 / 6.02
    print(f"{bits} bits: ENOB {result.enob_bit:.4f} against {expected:.4f}")
    assert result.enob_bit == pytest.approx(expected, abs=0.05)


def test_a_whole_bit_more_gives_about_six_decibels():
    coarse = analyse(quantised(9, POINTS, CYCLES, 0.5), CYCLES)
    fine = analyse(quantised(10, POINTS, CYCLES, 0.5), CYCLES)
    assert 5.5 < fine.sndr_db - coarse.sndr_db < 6.5


def test_harmonic_sets_thd_and_sfdr_by_hand():
    # A sine of amplitude 1 with a third harmonic of 0.001 and nothing else:
    # THD and SNDR are both -60 dB and the spur is the harmonic's folded bin
    points, cycles = 128, 63
    record = tone(points, cycles, 1.0, {3: 1e-3})
    result = analyse(record, cycles)
    spur = folded_bin(3 * cycles, points)
    assert spur == 61
    assert result.spur_bin == spur
    assert result.thd_db == pytest.approx(-60.0, abs=1e-6)
    assert result.sfdr_db == pytest.approx(60.0, abs=1e-6)
    assert result.sndr_db == pytest.approx(60.0, abs=1e-6)
    assert result.enob_bit == pytest.approx((60.0 - 1.76) / 6.02, abs=1e-6)


@pytest.mark.parametrize("sizes", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_largest_spur_in_both_orders(sizes):
    # Two spurs in bins 5 and 9, which no harmonic of 7 cycles in 64 points reaches
    points, cycles = 64, 7
    index = numpy.arange(points)
    record = tone(points, cycles, 1.0)
    for spur_bin, size in zip((5, 9), sizes):
        record += size * numpy.cos(2 * math.pi * spur_bin * index / points)
    result = analyse(record, cycles)
    larger = 5 if sizes[0] > sizes[1] else 9
    assert result.spur_bin == larger
    assert result.sfdr_db == pytest.approx(-20 * math.log10(max(sizes)), abs=1e-6)


def test_folded_bins_of_a_tone_near_nyquist():
    assert folded_bin(2 * 511, 1024) == 2
    assert folded_bin(3 * 511, 1024) == 509
    assert folded_bin(512, 1024) == 512
    assert folded_bin(1024, 1024) == 0


@pytest.mark.parametrize("points, cycles", [(128, 62), (128, 64), (126, 63), (128, 0),
                                            (128, 65), (7, 3), (120, 15)])
def test_a_record_that_is_not_coherent_is_refused(points, cycles):
    with pytest.raises(ValueError):
        check_coherent(points, cycles)


def test_record_length_must_match_its_tone():
    codes = quantised(10, 128, 63, 0.5)
    with pytest.raises(ValueError):
        analyse(codes[:127], 63)
    with pytest.raises(ValueError, match="largest bin"):
        analyse(codes, 61)


@pytest.mark.parametrize("bad", [None, "x", "nan", float("nan"), float("inf"), 3.5, -1, 1024])
def test_a_missing_or_garbled_sample_fails(bad):
    codes = [int(code) for code in quantised(10, 128, 63, 0.5)]
    codes[40] = bad
    with pytest.raises(ValueError, match="sample 40"):
        read_codes(codes, 128, 10)


def test_a_short_record_fails():
    codes = [int(code) for code in quantised(10, 128, 63, 0.5)]
    with pytest.raises(ValueError, match="127 samples"):
        read_codes(codes[:-1], 128, 10)
    assert len(read_codes(codes, 128, 10)) == 128


def test_a_record_without_a_tone_fails():
    with pytest.raises(ValueError, match="largest bin"):
        analyse(numpy.full(128, 512.0), 63)


def test_noise_budget_by_hand():
    # Quantisation alone at 0.5 dB below a 10-bit full scale
    amplitude = 512 * 10 ** (-0.5 / 20)
    assert noise_enob(amplitude, []) == pytest.approx(10 - 0.5 / 6.02, abs=0.01)

    # A noise equal to the quantisation's doubles the noise power, half a bit
    quantisation = 1 / math.sqrt(12)
    assert noise_enob(amplitude, []) - noise_enob(amplitude, [quantisation]) == pytest.approx(
        10 * math.log10(2) / 6.02, abs=1e-9)
    with pytest.raises(ValueError):
        noise_enob(amplitude, [-0.1])
    with pytest.raises(ValueError):
        noise_enob(0, [])


def test_walden_figure_by_hand():
    # 100 uW at 1 MS/s and 10 bit: 100e-6 / (1024 x 1e6) J
    assert walden_figure(100e-6, 10, 1e6) == pytest.approx(97.65625e-15)
    with pytest.raises(ValueError):
        walden_figure(0, 10, 1e6)


@pytest.mark.parametrize("points, cycles", [(8, 3), (16, 7), (32, 15), (128, 63), (1024, 511),
                                            (120, 59)])
def test_coherent_tone_nearest_below_nyquist(points, cycles):
    assert coherent_cycles(points) == cycles
    check_coherent(points, cycles)


def test_noise_table_of_the_bench():
    noise, passives = read_noise(ROOT / "benches" / "fft_noise.toml", "ss_2v5_125c")
    assert noise == pytest.approx(0.0328)
    assert passives == "ss_2v5_125c"
    with pytest.raises(ValueError, match="no noise for the corner nokit_corner"):
        read_noise(ROOT / "benches" / "fft_noise.toml", "nokit_corner")


@pytest.mark.parametrize("name, message", [("fft_noise_garbled.toml", "comparator_lsb"),
                                           ("fft_noise_negative.toml", "comparator_lsb"),
                                           ("fft_noise_no_passives.toml", "passives"),
                                           ("fft_noise_not_toml.toml", "fft_noise_not_toml"),
                                           ("no_such_table.toml", "no_such_table")])
def test_a_garbled_or_missing_noise_table_fails(name, message):
    with pytest.raises(ValueError, match=message):
        read_noise(CASES / name, "tt_3v3_27c")


def test_record_round_trip(tmp_path):
    codes = [int(code) for code in quantised(10, 128, 63, 0.5)]
    path = tmp_path / "fft_codes.txt"
    write_record(path, codes, "tt_3v3_27c", 63)
    read, cycles = read_record(path)
    assert cycles == 63
    assert list(read) == codes


@pytest.mark.parametrize("name, message", [("fft_record_garbled_title.txt", "fft bench's line"),
                                           ("fft_record_garbled_code.txt", "sample 1"),
                                           ("fft_record_short.txt", "7 samples"),
                                           ("no_such_record.txt", "no fft record")])
def test_a_garbled_or_missing_record_fails(name, message):
    with pytest.raises(ValueError, match=message):
        read_record(CASES / name)
