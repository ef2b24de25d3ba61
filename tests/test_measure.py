import math

import pytest

from gainlaw import measure


def sweep(error_db, start=3.0, stop=9.0, count=121):
    xs = [start + (stop - start) * k / (count - 1) for k in range(count)]
    return xs, [measure.ideal_output(x) * 10 ** (error_db(x) / 20) for x in xs]


def test_known_error_reads_back():
    xs, currents = sweep(lambda x: 0.37 * math.sin(x) - 0.2)
    expected = max((0.37 * math.sin(x) - 0.2 for x in xs if 4.4 <= x <= 9), key=abs)
    peak, signed = measure.peak_error_db(xs, currents)
    assert abs(signed - expected) < 0.02
    assert abs(peak - abs(expected)) < 0.02


def test_factor_of_two_is_six_db():
    xs, currents = sweep(lambda x: 0.0)
    peak, signed = measure.peak_error_db(xs, [2 * current for current in currents])
    assert abs(signed - 6.0206) < 0.02


def test_sign_of_error_is_kept():
    xs, currents = sweep(lambda x: -0.5)
    _, signed = measure.peak_error_db(xs, currents)
    assert abs(signed + 0.5) < 0.02


def test_wide_span_sees_low_end():
    xs, currents = sweep(lambda x: 1.2 if x < 4 else 0.1)
    assert measure.peak_error_db(xs, currents)[0] < 0.2
    assert abs(measure.peak_error_db(xs, currents, measure.WIDE_SPAN)[0] - 1.2) < 0.02


def test_sweep_short_of_span_fails():
    xs, currents = sweep(lambda x: 0.0, stop=8.0)
    with pytest.raises(measure.MeasureError):
        measure.peak_error_db(xs, currents)


def test_nonpositive_current_fails():
    xs, currents = sweep(lambda x: 0.0)
    currents[60] = -1e-9
    with pytest.raises(measure.MeasureError):
        measure.peak_error_db(xs, currents)


@pytest.mark.parametrize("values, expected", [([-0.8, 0.5], -0.8), ([0.9, -0.3], 0.9), ([0.4, -0.4], 0.4)])
def test_worst_either_order(values, expected):
    assert measure.worst(values) == expected
    assert measure.worst(list(reversed(values))) == expected


def response(kind, initial, final, start=1e-6, tau=0.5e-6, ring=0.0, end=10e-6, count=2001):
    times = [end * k / (count - 1) for k in range(count)]
    values = []
    for time in times:
        if time < start:
            values.append(initial)
            continue
        age = (time - start) / tau
        shape = 1 - math.exp(-age) * (math.cos(age * ring) if ring else 1)
        values.append(initial + (final - initial) * shape)
    return times, values


def test_settle_time_of_first_order():
    times, values = response("rise", 1e-7, 1e-5)
    settle = measure.settle_time(times, values, 1e-6, 1e-5, 1.0)
    expected = -0.5e-6 * math.log(1 - 10 ** (-1 / 20))
    assert abs(settle - expected) < 0.02e-6


def test_settle_time_fails_when_never_settled():
    times, values = response("rise", 1e-7, 1e-5, tau=20e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 1e-6, 1e-5, 1.0)


def test_overshoot_of_ringing_rise():
    times, values = response("rise", 1e-7, 1e-5, ring=3.0)
    peak = max(values)
    assert abs(measure.overshoot_db(times, values, 1e-6, 1e-5) - 20 * math.log10(peak / 1e-5)) < 1e-9
    times, values = response("rise", 1e-7, 1e-5)
    assert measure.overshoot_db(times, values, 1e-6, 1e-5) == 0.0


@pytest.mark.parametrize("initial, final", [(1e-6, 1.1e-6), (1.1e-6, 1e-6)])
def test_step_overshoot_rising_and_falling(initial, final):
    times, values = response("step", initial, final, ring=3.0, end=20e-6)
    overshoot = measure.step_overshoot_pct(times, values, 1e-6, 0.5e-6)
    beyond = max(values) - final if final > initial else final - min(values)
    assert abs(overshoot - 100 * beyond / abs(final - initial)) < 0.5
    assert overshoot > 5
    times, values = response("step", initial, final, end=20e-6)
    assert measure.step_overshoot_pct(times, values, 1e-6, 0.5e-6) < 0.01


def test_falling_step_is_judged_by_its_undershoot():
    times, rising = response("step", 1e-6, 1.1e-6, ring=3.0, end=20e-6)
    mirrored = [2.1e-6 - value for value in rising]
    up = measure.step_overshoot_pct(times, rising, 1e-6, 0.5e-6)
    down = measure.step_overshoot_pct(times, mirrored, 1e-6, 0.5e-6)
    assert up > 5
    assert abs(up - down) < 1e-6


def test_crossing_interpolates():
    assert abs(measure.crossing([0, 1, 2], [3.0, 3.0, 0.0], 1.5) - 1.5) < 1e-12
    with pytest.raises(measure.MeasureError):
        measure.crossing([0, 1, 2], [0.0, 1.0, 2.0], 1.5)


def test_next_event_takes_the_first_later_event_in_either_order():
    assert measure.next_event([5.0, 2.0, 9.0], 2.0, -1.0) == 5.0
    assert measure.next_event([9.0, 5.0, 2.0], 2.0, -1.0) == 5.0


def test_next_event_without_a_later_event_gives_the_default():
    assert measure.next_event([1.0, 2.0], 3.0, 7.5) == 7.5
    assert measure.next_event([], 0.0, 7.5) == 7.5
