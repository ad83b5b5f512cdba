"""Model record measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_records  # noqa: E402


def two_pulses(spacing, first=30e-3, second=20e-3, tau=20e-9, edge=1e-9):
    time = np.arange(0, 2e-6, 0.5e-9)
    pz = np.full_like(time, 1e-3)
    for start, height in ((200e-9, first), (200e-9 + spacing, second)):
        rising = (time > start) & (time <= start + edge)
        pz[rising] += height * (time[rising] - start) / edge
        falling = time > start + edge
        pz[falling] += height * np.exp(-(time[falling] - start - edge) / tau)
    return time, pz


def test_heights_known_answer_in_both_orders():
    time, pz = two_pulses(1e-6)
    assert model_records.heights(time, pz, [200e-9, 1.2e-6]) == pytest.approx([30e-3, 20e-3], rel=1e-3)
    time, pz = two_pulses(1e-6, first=20e-3, second=30e-3)
    assert model_records.heights(time, pz, [200e-9, 1.2e-6]) == pytest.approx([20e-3, 30e-3], rel=1e-3)


def test_heights_of_a_piled_up_pulse_stand_above_the_tail():
    time, pz = two_pulses(20e-9)
    first, second = model_records.heights(time, pz, [200e-9, 220e-9])
    assert first == pytest.approx(30e-3, rel=1e-3)

    # the first pulse's tail falls by 5% over the second's 1 ns edge
    tail = 30e-3 * np.exp(-19e-9 / 20e-9)
    assert second == pytest.approx(20e-3 - tail * (1 - np.exp(-1e-9 / 20e-9)), rel=1e-3)


def test_heights_of_pulses_closer_than_the_grid_are_finite():
    time, pz = two_pulses(0.2e-9)
    found = model_records.heights(time, pz, [200e-9, 200.2e-9])
    assert np.all(np.isfinite(found))


def test_arrivals_follow_the_rate_and_the_seed():
    times = model_records.arrivals(1e6, 1e-3, np.random.default_rng(5))
    again = model_records.arrivals(1e6, 1e-3, np.random.default_rng(5))
    assert np.array_equal(times, again)
    assert len(times) == pytest.approx(1000, rel=0.1)
    assert np.all(np.diff(times) > 0)


def test_parameters_need_plusargs(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("+gain=9e11\n+share=1.05\n")
    assert model_records.read_parameters(good) == ["+gain=9e11", "+share=1.05"]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("+gain=9e11\nshare 1.05\n")
    with pytest.raises(model_records.RecordError, match="line 2"):
        model_records.read_parameters(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(model_records.RecordError, match="no parameters"):
        model_records.read_parameters(empty)
    with pytest.raises(OSError):
        model_records.read_parameters(tmp_path / "missing.txt")


def test_train_figures_known_answer():
    time, pz = two_pulses(1e-6)
    out = np.where(time > 1e-6, 0.332, 0.330)
    vgf = np.where(time > 1e-6, 0.145, 0.150)
    figures = model_records.train_figures(time, out, pz, vgf, [200e-9, 1.2e-6])
    assert figures["pulses"] == 2
    assert figures["out_shift_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["vgf_shift_mv"] == pytest.approx(-5.0, rel=1e-6)
    assert figures["peak_mean_mv"] == pytest.approx(20.0, rel=1e-3)
