"""Figures of the transfer law and of transient responses."""

import math

FULL_SCALE = 100e-6
X_TOP = 9.0
SPAN = (4.4, 9.0)
WIDE_SPAN = (3.24, 9.0)


class MeasureError(Exception):
    pass


def ideal_output(x):
    return FULL_SCALE * math.exp(x - X_TOP)


def db_error(x_values, currents):
    """Error of each output current against 100 uA e^(x-9), in dB of current."""
    if len(x_values) != len(currents):
        raise MeasureError("x and current differ in length")
    errors = []
    for x, current in zip(x_values, currents):
        if current <= 0:
            raise MeasureError(f"output current {current:g} A at x = {x:.3f} is not positive")
        errors.append(20 * math.log10(current / ideal_output(x)))
    return errors


def worst(values):
    """The value of largest magnitude; on a tie, the positive one."""
    if not values:
        raise MeasureError("no values to pick from")
    return max(values, key=lambda value: (abs(value), value))


def within(x_values, values, span):
    low, high = span
    picked = [value for x, value in zip(x_values, values) if low - 1e-9 <= x <= high + 1e-9]
    covered = [x for x in x_values if low - 1e-9 <= x <= high + 1e-9]
    if not picked or min(covered) > low + 0.05 or max(covered) < high - 0.05:
        raise MeasureError(f"the sweep does not cover x from {low} to {high}")
    return picked


def peak_error_db(x_values, currents, span=SPAN):
    """Worst absolute dB error over a span of x, and the signed error it came from."""
    errors = within(x_values, db_error(x_values, currents), span)
    signed = worst(errors)
    return abs(signed), signed


def mean_between(times, values, start, end):
    """Mean of the samples from start to end."""
    picked = [value for time, value in zip(times, values) if start <= time <= end]
    if len(picked) < 2:
        raise MeasureError(f"too few samples between {start:g} and {end:g} s")
    return sum(picked) / len(picked)


def final_value(times, values, window):
    """Mean of the samples in the last `window` seconds."""
    return mean_between(times, values, times[-1] - window, times[-1])


def settle_time(times, values, start, final, band_db):
    """Time after `start` from which the value stays within band_db of final."""
    if final <= 0:
        raise MeasureError("final value is not positive")
    low = final * 10 ** (-band_db / 20)
    high = final * 10 ** (band_db / 20)
    last_out = None
    for time, value in zip(times, values):
        if time < start:
            continue
        if not low <= value <= high:
            last_out = time
    if last_out is None:
        return 0.0
    if last_out >= times[-1]:
        raise MeasureError("the response never settles inside the record")
    return last_out - start


def overshoot_db(times, values, start, final):
    """Peak above final after `start`, in dB, and 0 where there is none."""
    if final <= 0:
        raise MeasureError("final value is not positive")
    peak = max(value for time, value in zip(times, values) if time >= start)
    return max(0.0, 20 * math.log10(peak / final))


def step_overshoot_pct(times, values, start, window):
    """Overshoot past the final value as a share of the step's change.

    Both levels are taken from the record (the `window` before the step and the last
    `window`), so a falling step is judged by its undershoot and the edge's direction
    can't be given the wrong way round.
    """
    initial = mean_between(times, values, start - window, start)
    final = final_value(times, values, window)
    change = final - initial
    if change == 0:
        raise MeasureError("the step has no change")
    after = [value for time, value in zip(times, values) if time >= start]
    if change > 0:
        beyond = max(after) - final
    else:
        beyond = final - min(after)
    return max(0.0, 100 * beyond / abs(change))


def crossing(xs, ys, level):
    """First x at which ys falls through level, interpolated."""
    for index in range(1, len(xs)):
        if ys[index - 1] >= level > ys[index]:
            fraction = (ys[index - 1] - level) / (ys[index - 1] - ys[index])
            return xs[index - 1] + fraction * (xs[index] - xs[index - 1])
    raise MeasureError(f"never falls through {level:g}")


def edges(xs, ys, level):
    """Every x at which ys falls through level and every x at which it rises through it, interpolated."""
    falls = []
    rises = []
    for index in range(1, len(xs)):
        before, after = ys[index - 1], ys[index]
        if before == after:
            continue
        if before >= level > after or before < level <= after:
            fraction = (before - level) / (before - after)
            edge = xs[index - 1] + fraction * (xs[index] - xs[index - 1])
            (falls if after < before else rises).append(edge)
    return falls, rises


def between(times, values, start, end):
    """The times and values from start to end."""
    picked = [(time, value) for time, value in zip(times, values) if start <= time <= end]
    if len(picked) < 2:
        raise MeasureError(f"too few samples between {start:g} and {end:g} s")
    return [time for time, _ in picked], [value for _, value in picked]


def next_event(events, time, default):
    """The first of `events` after `time`, or `default` when none follows."""
    return min([event for event in events if event > time], default=default)


def peak_ratio(times, values, event, window, after_window=None):
    """Peak in the `after_window` (default `window`) after an event over the peak in the `window` before it."""
    _, before = between(times, values, event - window, event)
    _, after = between(times, values, event, event + (window if after_window is None else after_window))
    if max(before) <= 0:
        raise MeasureError(f"no positive value before {event:g} s")
    return max(after) / max(before)


def db_ratio(value, reference):
    if value <= 0 or reference <= 0:
        raise MeasureError(f"cannot compare {value:g} with {reference:g} in dB")
    return 20 * math.log10(value / reference)
