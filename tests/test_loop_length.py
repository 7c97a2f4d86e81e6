import numpy as np
import pytest

from bench import lock, loop
from model import synthetic

FILTER = {"R1": 4.9e3, "C1": 146.3e-12, "C2": 6.5e-12, "R3": 2.5e3, "C3": 1.0e-12, "RP": 2.7e3, "CP": 2.7e-12}


def test_settling_run_covers_the_model_lock_and_the_channel_window(capsys):
    length = loop.settling_length(synthetic.first_cut(FILTER))
    printed = capsys.readouterr().out
    model_lock = float(printed.split("model_lock_us = ")[1].split()[0]) * 1e-6
    assert 1.5e-6 < model_lock < 2.5e-6
    assert np.isclose(length, model_lock + lock.LEAST_AFTER_LOCK + loop.SETTLE_MARGIN, atol=1e-8)


def test_a_slower_loop_gets_a_longer_run_within_the_bounds():
    nominal = loop.settling_length(synthetic.first_cut(FILTER))
    slower = loop.settling_length(synthetic.first_cut(FILTER, icp_a=250e-6, kvco_hz_per_v=70e6))
    assert slower > nominal
    assert loop.SETTLE_LEAST <= nominal <= loop.SETTLE_MOST
    assert loop.SETTLE_LEAST <= slower <= loop.SETTLE_MOST


VOLTS = np.array([0.3, 0.45, 0.6, 0.75, 0.9])
TUNING = 2.4e9 + 100e6 * (VOLTS - 0.6)


def test_whole_preset_moves_the_tuning_by_the_held_offset():
    # The whole deck runs 10 MHz slow at 0.6 V, so it needs the bench's 2.41 GHz point.
    assert np.isclose(loop.whole_preset(VOLTS, TUNING, 0.6, 2.39e9, channel_hz=2.4e9), 0.7, atol=1e-6)
    assert np.isclose(loop.whole_preset(VOLTS, TUNING, 0.6, 2.41e9, channel_hz=2.4e9), 0.5, atol=1e-6)


def test_a_channel_off_the_band_in_the_whole_deck_carries_its_offset():
    with pytest.raises(loop.OutOfBand) as caught:
        loop.whole_preset(VOLTS, TUNING, 0.6, 2.39e9, channel_hz=2.44e9)
    assert np.isclose(caught.value.offset, 10e6)
