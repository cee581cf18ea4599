import math
from pathlib import Path

import numpy
import pytest

from commands import figures, run_module
from lentriadc import records, spectrum

CASES = Path(__file__).parent / "cases"
SAMPLES, CYCLES = 4096, 2007
LONG_SAMPLES, LONG_CYCLES = 65536, 32111
AMPLITUDE = 512 * 10 ** (-0.5 / 20)
QUANTISATION_POWER = 1 / 12


def sine(samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE, sigma=0.0, seed=1, offset=512.0):
    """Unquantised sine in LSB, centred on the middle of the code range."""
    draw = numpy.random.default_rng(seed)
    phase = 2 * numpy.pi * cycles * numpy.arange(samples) / samples + 0.3
    return offset + amplitude * numpy.sin(phase) + draw.normal(0.0, sigma, samples)


def quantise(values):
    return numpy.clip(numpy.floor(values), 0, records.CODES - 1).astype(int)


def expected_sndr(amplitude, noise_power):
    return 10 * math.log10(amplitude ** 2 / 2 / noise_power)


def run_main(*arguments):
    return run_module("lentriadc.spectrum", *arguments)


# known answers

def test_full_scale_ideal_quantiser_gives_ten_bits():
    result = spectrum.analyse(quantise(sine(amplitude=511.5)), CYCLES)
    assert result.sndr_db == pytest.approx(6.02 * 10 + 1.76, abs=0.1)
    assert result.enob == pytest.approx(10.0, abs=0.02)


def test_product_record_without_noise():
    result = spectrum.analyse(quantise(sine()), CYCLES)
    assert result.sndr_db == pytest.approx(expected_sndr(AMPLITUDE, QUANTISATION_POWER), abs=0.1)
    assert result.signal_power == pytest.approx(AMPLITUDE ** 2 / 2, rel=1e-3)
    assert result.signal_dbfs == pytest.approx(-0.5, abs=0.01)
    assert result.signal_bin == CYCLES


# A 4096-sample record estimates the noise power within about 2% (0.09 dB) rms, so the
# 0.1 dB check runs on 65536 samples, where the spread is near 0.02 dB.
@pytest.mark.parametrize("noise_power", [0.09, 0.18])
def test_known_noise_within_a_tenth_of_a_db(noise_power):
    values = sine(LONG_SAMPLES, LONG_CYCLES, sigma=math.sqrt(noise_power), seed=3)
    result = spectrum.analyse(quantise(values), LONG_CYCLES)
    expected = expected_sndr(AMPLITUDE, QUANTISATION_POWER + noise_power)
    assert result.sndr_db == pytest.approx(expected, abs=0.1)
    assert result.noise_power == pytest.approx(QUANTISATION_POWER + noise_power, rel=0.03)
    assert result.enob == pytest.approx((expected - 1.76) / 6.02, abs=0.02)


def test_doubled_noise_is_seen():
    single = sine(LONG_SAMPLES, LONG_CYCLES, sigma=math.sqrt(0.09), seed=3)
    double = sine(LONG_SAMPLES, LONG_CYCLES, sigma=math.sqrt(0.18), seed=3)
    low = spectrum.analyse(quantise(single), LONG_CYCLES)
    high = spectrum.analyse(quantise(double), LONG_CYCLES)
    expected_drop = 10 * math.log10((QUANTISATION_POWER + 0.18) / (QUANTISATION_POWER + 0.09))
    assert low.sndr_db - high.sndr_db == pytest.approx(expected_drop, abs=0.1)
    assert expected_drop > 1.0


def test_bins_add_up_to_the_variance():
    values = quantise(sine(sigma=0.4, seed=5))
    result = spectrum.analyse(values, CYCLES)
    assert result.signal_power + result.noise_power == pytest.approx(numpy.var(values), rel=1e-9)


def test_nyquist_bin_counted_once():
    values = sine() + 0.5 * (-1.0) ** numpy.arange(SAMPLES)
    result = spectrum.analyse(values, CYCLES)
    assert result.noise_power == pytest.approx(0.25, rel=1e-6)
    assert result.spur_bin == SAMPLES // 2


def test_dc_is_left_out():
    centred = spectrum.analyse(sine(sigma=0.3), CYCLES)
    shifted = spectrum.analyse(sine(sigma=0.3, offset=612.0), CYCLES)
    assert shifted.sndr_db == pytest.approx(centred.sndr_db, abs=1e-9)
    assert shifted.sfdr_db == pytest.approx(centred.sfdr_db, abs=1e-9)


# largest spur, both orders

HARMONIC_BINS = (82, 1925)  # second and third harmonics of 2007 cycles, folded


@pytest.mark.parametrize("heights", [(4.0, 2.0), (2.0, 4.0)])
def test_sfdr_finds_the_higher_spur(heights):
    values = sine()
    for spur_bin, height in zip(HARMONIC_BINS, heights):
        values = values + height * numpy.cos(2 * numpy.pi * spur_bin * numpy.arange(SAMPLES) / SAMPLES)
    result = spectrum.analyse(quantise(values), CYCLES)
    higher = max(range(2), key=lambda index: heights[index])
    assert result.spur_bin == HARMONIC_BINS[higher]
    assert result.sfdr_db == pytest.approx(20 * math.log10(AMPLITUDE / heights[higher]), abs=0.1)
    spurs = sum(height ** 2 / 2 for height in heights)
    assert result.sndr_db == pytest.approx(expected_sndr(AMPLITUDE, QUANTISATION_POWER + spurs),
                                           abs=0.1)


# signal bin

def test_signal_bin_found_without_cycles():
    assert spectrum.analyse(quantise(sine()), None).signal_bin == CYCLES


@pytest.mark.parametrize("cycles", [CYCLES - 1, CYCLES + 1, 2 * CYCLES - SAMPLES // 2])
def test_wrong_cycle_count_fails(cycles):
    with pytest.raises(spectrum.SpectrumError, match=f"not the {cycles} cycles"):
        spectrum.analyse(quantise(sine()), cycles)


@pytest.mark.parametrize("cycles", [0, -5, SAMPLES // 2, SAMPLES])
def test_cycles_outside_the_band_fail(cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(quantise(sine()), cycles)


@pytest.mark.parametrize("values", [
    numpy.full(SAMPLES, 511),
    numpy.arange(8),
    numpy.array([1.0, numpy.nan] * 32),
    numpy.tile([511, 512, 511, 510], 16),
])
def test_unusable_record_fails(values):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(values, None)


# records

def test_read_typical_record():
    codes = records.read_codes(CASES / "codes_typical.txt")
    assert len(codes) == 32
    assert codes[0] == 653 and codes[-1] == 89


def test_record_written_and_read_back(tmp_path):
    codes = quantise(sine())
    records.write_codes(tmp_path / "sine.txt", codes)
    assert numpy.array_equal(records.read_codes(tmp_path / "sine.txt"), codes)


@pytest.mark.parametrize("name, line", [
    ("codes_truncated.txt", 21),
    ("codes_empty.txt", 1),
    ("codes_no_codes.txt", 1),
    ("codes_garbled.txt", 12),
    ("codes_fraction.txt", 6),
    ("codes_range.txt", 9),
    ("codes_count_mismatch.txt", 33),
    ("codes_bad_end.txt", 33),
    ("codes_after_end.txt", 34),
])
def test_bad_record_fails_naming_file_and_line(name, line):
    with pytest.raises(records.RecordError, match=f"{name}:{line}: "):
        records.read_codes(CASES / name)


def test_missing_record_fails():
    with pytest.raises(records.RecordError, match="no_such_record.txt"):
        records.read_codes(CASES / "no_such_record.txt")


# command line

def test_main_prints_figures(tmp_path):
    record = tmp_path / "sine.txt"
    records.write_codes(record, quantise(sine(sigma=0.3, seed=9)))
    done = run_main(record, "--cycles", CYCLES)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    expected = expected_sndr(AMPLITUDE, QUANTISATION_POWER + 0.09)
    assert found["sndr_db"] == pytest.approx(expected, abs=0.4)
    assert found["enob"] == pytest.approx((found["sndr_db"] - 1.76) / 6.02, abs=1e-4)
    assert found["sfdr_db"] > found["sndr_db"]


@pytest.mark.parametrize("arguments", [
    ("codes_truncated.txt", "--cycles", "7"),
    ("codes_garbled.txt", "--cycles", "7"),
    ("codes_empty.txt",),
    ("codes_typical.txt", "--cycles", "6"),
])
def test_main_fails_without_figures(arguments):
    done = run_main(CASES / arguments[0], *arguments[1:])
    assert done.returncode != 0
    assert "sndr_db" not in done.stdout
    assert arguments[0] in done.stderr or "largest bin" in done.stderr
