"""Tests of the aperture measurement"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402

STEP = 15e-12


def grid(n, first=-5):
    return [(first + k) * STEP for k in range(n)]


def test_rectangle_width_is_its_length():
    print("a rectangle of 4 steps, 3 mV high")
    isf = [0, 0, 3e-3, 3e-3, 3e-3, 3e-3, 0, 0]
    ap = measure.sampling_width(grid(8), isf)
    assert ap["width_ps"] == pytest.approx(60.0)
    assert ap["fwhm_ps"] == pytest.approx(60.0)

    # scale the grid twice as coarse
    ap2 = measure.sampling_width([2 * t for t in grid(8)], isf)
    assert ap2["width_ps"] == pytest.approx(120.0)


def test_triangle_width_is_area_over_peak():
    print("a triangle 0 1 2 3 2 1 0 (area 9 steps, peak 3)")
    ap = measure.sampling_width(grid(7), [0, 1, 2, 3, 2, 1, 0])
    assert ap["width_ps"] == pytest.approx(45.0)
    assert ap["centre_ps"] == pytest.approx(-2 * 15.0)
    assert ap["left_tail"] == 0 and ap["right_tail"] == 0


def test_centre_follows_the_peak_in_both_orders():
    print("a ramp rising to the right and its mirror")
    shape = [0, 1, 2, 4, 8, 0]
    right = measure.sampling_width(grid(6, first=0), shape)
    left = measure.sampling_width(grid(6, first=0), shape[::-1])
    assert right["centre_ps"] > left["centre_ps"]
    centre = sum(k * 15 * x for k, x in enumerate(shape)) / sum(shape)
    assert right["centre_ps"] == pytest.approx(centre)
    assert right["width_ps"] == pytest.approx(left["width_ps"]) == pytest.approx(15 * 15 / 8)


def test_cut_off_function_fails():
    print("a function 7.5 % of its peak at its first point")
    isf = [0.075, 0.2, 0.6, 1.0, 0.5, 0.1, 0.0]
    with pytest.raises(measure.MeasureError, match="cut off"):
        measure.sampling_width(grid(7), isf)

    # fail the right end too, and a tail of exactly 2 %
    with pytest.raises(measure.MeasureError, match="cut off"):
        measure.sampling_width(grid(7), isf[::-1])
    with pytest.raises(measure.MeasureError, match="cut off"):
        measure.sampling_width(grid(4), [0.02, 1.0, 0.5, 0.0])
    assert measure.sampling_width(grid(4), [0.0199, 1.0, 0.5, 0.0])["left_tail"] < 0.02


def test_negative_tail_counts_as_cut_off():
    with pytest.raises(measure.MeasureError, match="cut off"):
        measure.sampling_width(grid(5), [-0.05, 0.4, 1.0, 0.3, 0.0])


def test_garbled_input_fails():
    print("missing, short, unequal, not finite, negative, uneven grid")
    with pytest.raises(measure.MeasureError):
        measure.sampling_width([], [])
    with pytest.raises(measure.MeasureError):
        measure.sampling_width(grid(5), [0, 1, 2, 0])
    with pytest.raises(measure.MeasureError):
        measure.sampling_width(grid(5), [0, 1, float("nan"), 1, 0])
    with pytest.raises(measure.MeasureError, match="no positive peak"):
        measure.sampling_width(grid(5), [0, -1, -2, -1, 0])
    with pytest.raises(measure.MeasureError, match="even rising grid"):
        measure.sampling_width([0, 15e-12, 45e-12, 60e-12, 75e-12], [0, 1, 2, 1, 0])
    with pytest.raises(measure.MeasureError, match="even rising grid"):
        measure.sampling_width(grid(5)[::-1], [0, 1, 2, 1, 0])


def stand_in(left_ratio, right_ratio, calls):
    """A stand-in deck: a peak at -15 ps falling by left_ratio a step to the left and by
    right_ratio a step to the right (from 0.7 at 0 ps); it records each call."""
    def deck(name, tps, t_read):
        calls.append((name, list(tps), t_read))
        assert all(tp + 12.5e-12 < t_read for tp in tps)
        out = []
        for tp in tps:
            k = round(tp / STEP)
            out.append(left_ratio ** (-1 - k) if k <= -1 else 0.7 * right_ratio ** k)
        return np.array(out)
    return deck


def exact_width(ap, left_ratio, right_ratio):
    k0, k1 = round(ap["first_ps"] / 15), round(ap["last_ps"] / 15)
    return 15 * (sum(left_ratio ** (-1 - k) for k in range(k0, 0))
                 + sum(0.7 * right_ratio ** k for k in range(0, k1 + 1)))


def test_grid_extends_left_in_whole_steps_until_the_tail_is_under_2_percent():
    print("a left tail keeping 0.7 a step: earlier positions are added at the same read")
    calls = []
    ap = measure.aperture(1.2, deck=stand_in(0.7, 0.5, calls), log=print)
    assert len(calls) >= 2 and calls[0][0] == "aperture" and calls[1][0] == "aperture_2"
    assert len({t_read for _, _, t_read in calls}) == 1
    steps = [round(t / STEP, 6) for _, tps, _ in calls for t in tps]
    assert all(s == int(s) for s in steps) and len(set(steps)) == len(steps)
    assert ap["left_tail"] < 0.02 and ap["right_tail"] < 0.02
    assert ap["width_ps"] == pytest.approx(exact_width(ap, 0.7, 0.5), rel=1e-9)


def test_grid_extends_right_with_a_later_read():
    print("a right tail keeping 0.85 a step: the whole grid is read again later")
    calls = []
    ap = measure.aperture(1.2, deck=stand_in(0.5, 0.85, calls), log=print)
    assert len(calls) >= 2
    assert calls[1][2] > calls[0][2] and calls[1][1][0] == calls[0][1][0]
    assert ap["right_tail"] < 0.02 and ap["last_ps"] > calls[0][1][-1] * 1e12
    assert ap["width_ps"] == pytest.approx(exact_width(ap, 0.5, 0.85), rel=1e-9)


def test_grid_that_never_reaches_the_tail_fails():
    print("a left tail keeping 0.97 a step: the count bound ends the search with an error")
    calls = []
    with pytest.raises(measure.MeasureError, match="cut off"):
        measure.aperture(1.2, deck=stand_in(0.97, 0.5, calls), log=print)
    assert len({round(t / STEP) for _, tps, _ in calls for t in tps}) <= measure.APERTURE_MAX


def test_short_tails_need_one_deck():
    calls = []
    ap = measure.aperture(1.2, deck=stand_in(0.5, 0.5, calls), log=print)
    assert len(calls) == 1
    assert ap["width_ps"] == pytest.approx(15 * (2 + 1.4), rel=1e-3)
