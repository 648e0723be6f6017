import math

import numpy as np
import pytest

from mearung import MearungError
from mearung.spectrum import analyse, ideal_codes, quantise, stimulus

SAMPLES = 128
PHASE = math.pi / 192
# The ideal record of 128 samples at -0.2 dBFS and the study's phase, at any coherent cycle count;
# the white-noise figure 6.02 * 5 + 1.76 - 0.2 = 31.66 dB sits 0.54 dB below it.
IDEAL_SNDR_DB = 32.199
IDEAL_SFDR_DB = 40.889
TOLERANCE_DB = 0.01


def fitted_sndr(codes, samples, cycles):
    """Least-squares sine at the known frequency, with an offset; signal over the residual."""
    values = np.asarray(codes, dtype=float) - 15.5
    angle = 2 * math.pi * cycles * np.arange(samples) / samples
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(samples)])
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ weights
    return 10 * math.log10((weights[0] ** 2 + weights[1] ** 2) / 2 / np.mean(residual ** 2))


def direct_power(codes, samples):
    """One-sided power of each bin by the DFT sum itself, no FFT."""
    values = np.asarray(codes, dtype=float) - 15.5
    index = np.arange(samples)
    power = []
    for where in range(samples // 2 + 1):
        angle = 2 * math.pi * where * index / samples
        folded = 1 if where in (0, samples // 2) else 2
        power.append(folded * (np.sum(values * np.cos(angle)) ** 2 + np.sum(values * np.sin(angle)) ** 2)
                     / samples ** 2)
    return np.array(power)


def direct_figures(codes, samples, cycles):
    power = direct_power(codes, samples)
    others = power.copy()
    others[[0, cycles]] = 0
    return 10 * math.log10(power[cycles] / others.sum()), 10 * math.log10(power[cycles] / others.max())


def with_tones(cycles, tones, signal_dbfs=-3.0):
    """Codes of a sine plus tones given as (bin, level in dBc)."""
    values = stimulus(SAMPLES, cycles, PHASE, signal_dbfs)
    index = np.arange(SAMPLES)
    for where, level in tones:
        values = values + 16 * 10 ** ((signal_dbfs + level) / 20) * np.sin(2 * math.pi * where * index / SAMPLES + 0.7)
    return quantise(values)


# IDEAL QUANTISER

def test_quantiser_codes_by_hand():
    values = [-20.0, -15.2, -14.9, -0.4, 0.0, 0.4, 14.9, 15.3, 20.0]
    assert list(quantise(values)) == [0, 0, 1, 15, 15, 16, 30, 31, 31]


@pytest.mark.parametrize("cycles", [1, 3, 61, 63])
def test_ideal_record_agrees_with_a_sine_fit(cycles):
    codes = ideal_codes(SAMPLES, cycles, PHASE, -0.2)
    found = analyse(codes, SAMPLES, cycles, PHASE)
    assert found.sndr_db == pytest.approx(IDEAL_SNDR_DB, abs=TOLERANCE_DB)
    assert found.sfdr_db == pytest.approx(IDEAL_SFDR_DB, abs=TOLERANCE_DB)
    assert fitted_sndr(codes, SAMPLES, cycles) == pytest.approx(IDEAL_SNDR_DB, abs=TOLERANCE_DB)
    assert found.signal_dbfs == pytest.approx(-0.19, abs=TOLERANCE_DB)
    assert abs(found.phase_error_rad) < 1e-3


def test_whole_codes_given_as_floats_read_alike():
    codes = ideal_codes(SAMPLES, 3, PHASE, -0.2)
    assert analyse(codes.astype(float), SAMPLES, 3, PHASE) == analyse(codes, SAMPLES, 3, PHASE)


# SPURS

# Quantising the tones moves each level by up to 0.07 dB from its nominal value, so the figures are those
# of the quantised records.
@pytest.mark.parametrize("cycles, where, sndr, sfdr, spur", [(3, 17, 9.964, 10.008, -13.022),
                                                           (61, 40, 10.024, 10.071, -13.065)])
def test_injected_spur_is_found_at_its_bin_and_level(cycles, where, sndr, sfdr, spur):
    found = analyse(with_tones(cycles, [(where, -10.0)]), SAMPLES, cycles, PHASE)
    assert found.spur_bin == where
    assert found.sndr_db == pytest.approx(sndr, abs=TOLERANCE_DB)
    assert found.sfdr_db == pytest.approx(sfdr, abs=TOLERANCE_DB)
    assert found.spur_dbfs == pytest.approx(spur, abs=TOLERANCE_DB)
    assert found.signal_dbfs == pytest.approx(-3.0, abs=0.02)


@pytest.mark.parametrize("larger, smaller, sfdr", [(9, 23, 12.004), (23, 9, 11.954)], ids=["lower bin", "higher bin"])
def test_larger_of_two_spurs_is_taken(larger, smaller, sfdr):
    found = analyse(with_tones(3, [(larger, -12.0), (smaller, -18.0)]), SAMPLES, 3, PHASE)
    assert found.spur_bin == larger
    assert found.sfdr_db == pytest.approx(sfdr, abs=TOLERANCE_DB)


def test_spur_at_the_nyquist_bin_is_not_doubled():
    # 2 LSB alternating in sign is a tone of 4 LSB^2 at bin 64, -15.05 dBFS against 128 LSB^2
    codes = quantise(stimulus(SAMPLES, 3, PHASE, -3.0) + 2.0 * (-1.0) ** np.arange(SAMPLES))
    found = analyse(codes, SAMPLES, 3, PHASE)
    assert found.spur_bin == 64
    assert found.spur_dbfs == pytest.approx(-15.052, abs=TOLERANCE_DB)
    assert found.sfdr_db == pytest.approx(12.086, abs=TOLERANCE_DB)


# LOSSY RECORDS

def _one_code_off(cycles):
    codes = ideal_codes(SAMPLES, cycles, PHASE, -0.2)
    codes[40] += 1
    return codes


def _every_eighth_off(cycles):
    codes = ideal_codes(SAMPLES, cycles, PHASE, -0.2)
    codes[::8] = np.clip(codes[::8] + 2, 0, 31)
    return codes


LOSSY = {
    # one code 1 LSB high at sample 40
    "one code off, 3 cycles": (lambda: _one_code_off(3), 3, 31.563, 39.979),
    "one code off, 61 cycles": (lambda: _one_code_off(61), 61, 31.553, 40.160),
    # 2 LSB high at every 8th sample, a comb of equal tones at bins 16, 32 and 48
    "2 LSB every 8th, 3 cycles": (lambda: _every_eighth_off(3), 3, 24.321, 31.039),
    "2 LSB every 8th, 61 cycles": (lambda: _every_eighth_off(61), 61, 24.321, 31.039),
    # a -30 dBc tone at bin 17 or 40 on the -0.2 dBFS sine, quantised
    "-30 dBc spur, 3 cycles": (lambda: with_tones(3, [(17, -30.0)], signal_dbfs=-0.2), 3, 28.743, 31.321),
    "-30 dBc spur, 61 cycles": (lambda: with_tones(61, [(40, -30.0)], signal_dbfs=-0.2), 61, 27.951, 30.284),
}


@pytest.mark.parametrize("name", LOSSY)
def test_lossy_record_at_its_literal_figures(name):
    make, cycles, sndr, sfdr = LOSSY[name]
    codes = make()
    found = analyse(codes, SAMPLES, cycles, PHASE)
    assert found.sndr_db == pytest.approx(sndr, abs=TOLERANCE_DB)
    assert found.sfdr_db == pytest.approx(sfdr, abs=TOLERANCE_DB)
    assert direct_figures(codes, SAMPLES, cycles) == pytest.approx((sndr, sfdr), abs=TOLERANCE_DB)


def test_direct_sum_gives_the_ideal_figures():
    assert direct_figures(ideal_codes(SAMPLES, 3, PHASE, -0.2), SAMPLES, 3) == pytest.approx(
        (IDEAL_SNDR_DB, IDEAL_SFDR_DB), abs=TOLERANCE_DB)


# SIGN

def test_inverted_record_fails():
    codes = ideal_codes(SAMPLES, 61, PHASE, -0.2)
    with pytest.raises(MearungError, match="sign is swapped"):
        analyse(31 - codes, SAMPLES, 61, PHASE)


@pytest.mark.parametrize("offset_deg, passes", [(89, True), (91, False), (-89, True), (-91, False)])
def test_phase_just_either_side_of_a_quarter_turn(offset_deg, passes):
    codes = ideal_codes(SAMPLES, 3, PHASE + math.radians(offset_deg), -0.2)
    if passes:
        found = analyse(codes, SAMPLES, 3, PHASE)
        assert math.degrees(found.phase_error_rad) == pytest.approx(offset_deg, abs=0.5)
    else:
        with pytest.raises(MearungError, match="sign is swapped"):
            analyse(codes, SAMPLES, 3, PHASE)


def test_record_without_a_fundamental_fails():
    with pytest.raises(MearungError, match="no fundamental at bin 3"):
        analyse(np.full(SAMPLES, 16), SAMPLES, 3, PHASE)


def test_one_code_step_is_a_fundamental():
    # A step of one code at sample 0 puts 2 / 128^2 LSB^2, -60.2 dBFS, in every bin at the phase of a cosine.
    codes = np.full(SAMPLES, 16)
    codes[0] = 17
    found = analyse(codes, SAMPLES, 3, math.pi / 2)
    assert found.signal_dbfs == pytest.approx(10 * math.log10(2 / SAMPLES ** 2 / 128), abs=1e-6)
    assert found.sfdr_db == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("phase", [float("nan"), None, "0.1"])
def test_unusable_phase_fails(phase):
    with pytest.raises(MearungError, match="stimulus phase"):
        analyse(ideal_codes(SAMPLES, 3, PHASE, -0.2), SAMPLES, 3, phase)


# RECORD

def test_missing_record_fails():
    with pytest.raises(MearungError, match="no code record"):
        analyse(None, SAMPLES, 3, PHASE)


@pytest.mark.parametrize("length, message", [(0, "shorter"), (127, "shorter"), (129, "longer")])
def test_record_of_another_length_fails(length, message):
    codes = np.resize(ideal_codes(SAMPLES, 3, PHASE, -0.2), length)
    with pytest.raises(MearungError, match=f"holds {length} codes, {message} than its 128 samples"):
        analyse(codes, SAMPLES, 3, PHASE, source="record.txt")


@pytest.mark.parametrize("code", [3.5, float("nan"), "7", True, None])
def test_code_that_is_not_whole_fails(code):
    codes = list(ideal_codes(SAMPLES, 3, PHASE, -0.2))
    codes[5] = code
    with pytest.raises(MearungError, match="record.txt: code 5 is"):
        analyse(codes, SAMPLES, 3, PHASE, source="record.txt")


@pytest.mark.parametrize("code, passes", [(0, True), (-1, False), (31, True), (32, False)])
def test_code_just_either_side_of_the_range(code, passes):
    codes = ideal_codes(SAMPLES, 3, PHASE, -0.2)
    codes[40] = code
    if passes:
        analyse(codes, SAMPLES, 3, PHASE)
    else:
        with pytest.raises(MearungError, match=f"code 40 is {code}, outside 0 to 31"):
            analyse(codes, SAMPLES, 3, PHASE)


def test_record_of_two_lists_fails():
    codes = ideal_codes(SAMPLES, 3, PHASE, -0.2)
    with pytest.raises(MearungError, match="one list of codes"):
        analyse(np.vstack([codes, codes]), SAMPLES, 3, PHASE)


# TONE

@pytest.mark.parametrize("cycles, message", [(4, "share the factor 4"), (6, "share the factor 2"),
                                             (0, "not between"), (64, "not between"), (65, "not between"),
                                             (3.0, "whole number"), (True, "whole number")])
def test_tone_that_is_not_coherent_fails(cycles, message):
    with pytest.raises(MearungError, match=message):
        analyse(ideal_codes(SAMPLES, 3, PHASE, -0.2), SAMPLES, cycles, PHASE)


@pytest.mark.parametrize("levels", [1, 0, 32.0])
def test_unusable_level_count_fails(levels):
    with pytest.raises(MearungError, match="levels"):
        analyse(ideal_codes(SAMPLES, 3, PHASE, -0.2), SAMPLES, 3, PHASE, levels=levels)


@pytest.mark.parametrize("cycles", [1, 63])
def test_tone_at_either_end_of_the_band_is_analysed(cycles):
    found = analyse(ideal_codes(SAMPLES, cycles, PHASE, -0.2), SAMPLES, cycles, PHASE)
    assert found.sndr_db == pytest.approx(IDEAL_SNDR_DB, abs=TOLERANCE_DB)
    assert found.sfdr_db == pytest.approx(IDEAL_SFDR_DB, abs=TOLERANCE_DB)
