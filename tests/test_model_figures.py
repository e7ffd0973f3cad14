from pathlib import Path

import numpy as np
import pytest

from lahflash6 import blocks, model

CASES = Path(__file__).resolve().parent / "cases"
LSB = 0.25 / 32
PERIOD = 1 / model.CLOCK


# SAMPLING DELAY
# The ramp climbs 4 LSB a clock period. Its start puts every ideal sample half an
# LSB below a threshold, with the model's half substep already allowed for.
SLOPE = 4 * LSB / PERIOD
START = -30.5 * LSB + SLOPE * PERIOD / 32 / 2
DELAY = PERIOD / 2


def ramp(time):
    return START + SLOPE * time


def ramp_codes(delay):
    parameters = model.Parameters.ideal(LSB)
    parameters.sampling_delay = delay
    return model.convert(parameters, ramp, 16, noise=False)


def test_ramp_without_delay_known_answer():
    assert list(ramp_codes(0.0)) == [1 + 4 * n for n in range(16)]


@pytest.mark.parametrize("sign", [1, -1])
def test_sampling_delay_moves_the_code_by_its_own_sign(sign):
    # Half a period of delay is 2 LSB of ramp, so a late sample reads 2 codes higher.
    codes = ramp_codes(sign * DELAY)
    assert list(codes[1:15]) == [1 + 4 * n + 2 * sign for n in range(1, 15)]


def test_sampling_delay_against_the_quantiser():
    instants = np.arange(16) * PERIOD - PERIOD / 32 / 2
    for delay in (DELAY, -DELAY, 0.25 * PERIOD):
        expected = model.ideal_thresholds(LSB).searchsorted(ramp(instants + delay))
        assert list(ramp_codes(delay)) == list(expected)


# NOISE LOG
def test_noise_is_referred_through_the_held_gain():
    # The held gain (3.6) is well under the DC gain (8.74), as when the switches attenuate.
    lines = (CASES / "model_noise_held_gain.log").read_text().splitlines()
    preamp = blocks.read_noise_log(lines)
    assert preamp["gain"] == pytest.approx(8.73994)
    assert preamp["noise_rms"] == pytest.approx(1394.2e-6 / 3.6, rel=1e-3)
    assert preamp["time_constant"] == pytest.approx(2.114e-9)


# SFDR
SPUR_BINS = (3001, 5003)


def spur_record(levels_dbc):
    """A tone 0.3 dB under full scale with a spur at each of SPUR_BINS, quantised to codes."""
    phase = 2 * np.pi * np.arange(model.SAMPLES) / model.SAMPLES
    amplitude = 31.0
    wave = amplitude * np.sin(model.CYCLES * phase + 0.1)
    for spur_bin, level in zip(SPUR_BINS, levels_dbc):
        wave += amplitude * 10 ** (level / 20) * np.sin(spur_bin * phase + 0.7)
    return np.clip(np.round(32 + wave), 0, model.POINTS).astype(int)


@pytest.mark.parametrize("levels", [(-30.0, -38.0), (-38.0, -30.0)])
def test_sfdr_is_set_by_the_larger_spur(levels):
    assert model.spectrum_figures(spur_record(levels))["sfdr_db"] == pytest.approx(30.0, abs=0.5)


def test_sfdr_follows_the_larger_spur_down():
    near = model.spectrum_figures(spur_record((-30.0, -38.0)))["sfdr_db"]
    far = model.spectrum_figures(spur_record((-34.0, -38.0)))["sfdr_db"]
    assert far - near == pytest.approx(4.0, abs=0.5)
