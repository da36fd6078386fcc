"""Tests of the gain step readout."""

import math
from pathlib import Path

import numpy as np
import pytest

from hasp_lna import ReadoutError
from hasp_lna import step

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / step.TONE_HZ
EMF = 0.02


def waves(envelope, points_per_period=40):
    """A tone of 20 mV EMF and an output whose amplitude follows envelope(t), on a uniform grid."""
    time = np.arange(step.TONE_START, step.STOP_TIME + PERIOD / points_per_period / 2, PERIOD / points_per_period)
    phase = 2 * math.pi * step.TONE_HZ * time
    tone = EMF * np.sin(phase)
    out = envelope(time) * np.sin(phase + 0.7)
    return time, out, tone


def settling(high, low, start, tau):
    """An amplitude that falls from high to low from start with time constant tau."""
    def envelope(time):
        later = np.clip(time - start, 0, None)
        return np.where(time < start, high, low + (high - low) * np.exp(-later / tau))
    return envelope


def test_step_and_settling_of_a_known_envelope():
    print("step: a 12.04 dB step 100 ns after the change, with a 5 ns time constant")
    start = step.SWITCH_TIME + 100e-9
    readings = step.step_readings(*waves(settling(0.1, 0.025, start, 5e-9)))
    assert readings["tone_high_db"] == pytest.approx(20.0, abs=0.01)
    assert readings["tone_low_db"] == pytest.approx(20 * math.log10(2 * 0.025 / EMF), abs=0.01)
    assert readings["tone_step_db"] == pytest.approx(20 * math.log10(4), abs=0.01)

    # 0.1 dB of a 3:1 excess is reached after 5.56 time constants, and the window adds up to 8 periods
    expected = 100 + 5.56 * 5
    assert expected <= readings["settle_ns"] <= expected + step.SLIDE_PERIODS * PERIOD * 1e9 + 0.5


def test_slower_settling_reads_longer():
    print("step: twice the time constant reads about 28 ns more")
    start = step.SWITCH_TIME + 100e-9
    fast = step.step_readings(*waves(settling(0.1, 0.025, start, 5e-9)))["settle_ns"]
    slow = step.step_readings(*waves(settling(0.1, 0.025, start, 10e-9)))["settle_ns"]
    assert slow - fast == pytest.approx(27.8, abs=1.5)


@pytest.mark.parametrize("glitch_ns", [20.0, 180.0])
def test_settling_is_the_last_excursion(glitch_ns):
    print(f"step: a 1 dB dip {glitch_ns:g} ns after the change, beside a step at 100 ns")
    start = step.SWITCH_TIME + 100e-9
    base = settling(0.1, 0.025, start, 2e-9)
    dip_start = step.SWITCH_TIME + glitch_ns * 1e-9

    def envelope(time):
        dip = (time >= dip_start) & (time < dip_start + 2e-9)
        return base(time) * np.where(dip, 10 ** (-1 / 20), 1.0)

    readings = step.step_readings(*waves(envelope))
    expected = max(glitch_ns + 2, 100 + 5.56 * 2)
    assert expected <= readings["settle_ns"] <= expected + step.SLIDE_PERIODS * PERIOD * 1e9 + 0.5


def test_gain_reads_the_tone_and_not_another_frequency():
    print("step: a 2.5 GHz output reads 14 dB or more below its own gain")
    time, _, tone = waves(lambda time: np.full_like(time, 0.1))
    out = 0.1 * np.sin(2 * math.pi * 2.5e9 * time)
    assert step.gain_db(time, out, tone, step.SWITCH_TIME - 36 * PERIOD, step.SWITCH_TIME) < 10


def test_window_outside_the_wave_fails():
    print("step: a window past the wave's end must fail")
    time, out, tone = waves(lambda time: np.full_like(time, 0.1))
    with pytest.raises(ReadoutError, match="not inside the wave"):
        step.gain_db(time, out, tone, step.STOP_TIME - 10e-9, step.STOP_TIME + 1e-9)


def test_wave_is_read_from_wrdata(tmp_path):
    print("step: a wrdata file with its header reads back")
    time, out, tone = waves(lambda time: np.full_like(time, 0.1))
    path = tmp_path / "step_wave.txt"
    rows = "\n".join(f"{t:.12e} {o:.9e} {s:.9e}" for t, o, s in zip(time, out, tone))
    path.write_text(f"time rf_out tone\n{rows}\n")
    read_time, read_out, read_tone = step.read_wave(path)
    assert len(read_time) == len(time)
    assert step.gain_db(read_time, read_out, read_tone, step.SWITCH_TIME - 36 * PERIOD,
                        step.SWITCH_TIME) == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("case, message", [
    ("step_wave_garbled.txt", "expected three numbers"),
    ("step_wave_truncated.txt", "cut short"),
    ("step_wave_no_tone.txt", "expected the header"),
    ("step_wave_time_falls.txt", "time does not rise"),
])
def test_bad_wave_fails(case, message):
    print(f"step: {case} must fail")
    with pytest.raises(ReadoutError, match=message):
        step.read_wave(CASES / case)


def test_missing_wave_fails(tmp_path):
    print("step: a missing wave file must fail")
    with pytest.raises(ReadoutError, match="missing"):
        step.read_wave(tmp_path / "step_wave.txt")
