# ==========================================================================
# measure.py   threshold crossings, delays, charge and held levels
# ==========================================================================

import numpy


class MeasureError(Exception):
    pass


# --------------------------------------------------------------------------
# crossings
# --------------------------------------------------------------------------

def crossing(time, values, level, edge, after=0.0):
    """First time at or after `after` at which values pass level on a rising or falling edge.

    The search starts in the segment that holds `after`, so a crossing later in
    that segment counts; one earlier in it does not.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, got {edge!r}")
    time, values = numpy.asarray(time), numpy.asarray(values)
    start = max(int(numpy.searchsorted(time, after, side="right")) - 1, 0)
    if edge == "rise":
        below, above = values[start:-1] < level, values[start + 1:] >= level
    else:
        below, above = values[start:-1] > level, values[start + 1:] <= level
    for hit in numpy.nonzero(below & above)[0]:
        index = start + int(hit)
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        found = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        if found >= after:
            return found
    raise MeasureError(f"no {edge} through {level:.4g} after {after:.4g} s")


def delay(time, start, start_level, start_edge, end, end_level, end_edge, after=0.0):
    """From one signal's crossing to the next crossing of another."""
    origin = crossing(time, start, start_level, start_edge, after)
    return crossing(time, end, end_level, end_edge, origin) - origin


# --------------------------------------------------------------------------
# the delay criteria of the study
# --------------------------------------------------------------------------

def criteria(time, clock, node, output, vdd, after=0.0):
    """NOD_E, OUT_E, NOD_P and OUT_P of the first evaluation and precharge after `after`.

    Evaluation runs from 50% of the rising clock to 10% of the falling node and
    90% of the rising output; precharge from 50% of the falling clock to 90% of
    the rising node and 10% of the falling output.
    """
    half, low, high = 0.5 * vdd, 0.1 * vdd, 0.9 * vdd
    rise = crossing(time, clock, half, "rise", after)
    fall = crossing(time, clock, half, "fall", rise)
    try:
        end = crossing(time, clock, half, "rise", fall)
    except MeasureError:
        end = float(time[-1])
    figures = {
        "nod_e": crossing(time, node, low, "fall", rise) - rise,
        "out_e": crossing(time, output, high, "rise", rise) - rise,
        "nod_p": crossing(time, node, high, "rise", fall) - fall,
        "out_p": crossing(time, output, low, "fall", fall) - fall,
    }

    # a crossing in the next phase is not this phase's delay
    for name, start, stop in (("nod_e", rise, fall), ("out_e", rise, fall),
                              ("nod_p", fall, end), ("out_p", fall, end)):
        if start + figures[name] > stop:
            raise MeasureError(f"{name} crosses only after its phase ends ({figures[name]:.4g} s)")
    return figures


# --------------------------------------------------------------------------
# charge and held levels
# --------------------------------------------------------------------------

def charge(time, current, start, stop):
    """Charge delivered by a source over [start, stop] (ngspice counts it negative)."""
    time, current = numpy.asarray(time), numpy.asarray(current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate([[start], time[inside], [stop]])
    samples = numpy.interp(points, time, current)
    return -float(numpy.sum(0.5 * (samples[1:] + samples[:-1]) * numpy.diff(points)))


def worst_deviation(time, outputs, rails, start):
    """The output that strays furthest from its rail after `start`, and by how much."""
    if not outputs:
        raise MeasureError("no output to judge")
    time = numpy.asarray(time)
    inside = time >= start
    if not numpy.any(inside):
        raise MeasureError(f"nothing after {start:.4g} s")
    worst = None
    for name in sorted(outputs):
        if name not in rails:
            raise MeasureError(f"output {name} has no rail")
        deviation = float(numpy.max(numpy.abs(numpy.asarray(outputs[name])[inside] - rails[name])))
        if worst is None or deviation > worst[1]:
            worst = (name, deviation)
    return worst


# --------------------------------------------------------------------------
# delay, slew and settling of one switching edge
# --------------------------------------------------------------------------

DELAY_SHARE = 0.5
SLEW_LOWER  = 0.2
SLEW_UPPER  = 0.8


def edge_delay(time, source, target, vdd, source_edge, target_edge, start):
    """From the source's 50% crossing to the target's, both found after `start`.

    The target is searched from `start` too, so that an output that leads a
    slow input edge gives a negative delay rather than the next edge's.
    """
    level = DELAY_SHARE * vdd
    begin = crossing(time, source, level, source_edge, start)
    end = crossing(time, target, level, target_edge, start)
    return end - begin


def transition(time, values, vdd, edge, start):
    """20 to 80% time of the first edge after `start`, rising or falling."""
    lower, upper = SLEW_LOWER * vdd, SLEW_UPPER * vdd
    if edge == "rise":
        first = crossing(time, values, lower, "rise", start)
        second = crossing(time, values, upper, "rise", first)
    elif edge == "fall":
        first = crossing(time, values, upper, "fall", start)
        second = crossing(time, values, lower, "fall", first)
    else:
        raise MeasureError(f"edge must be rise or fall, got {edge!r}")
    return second - first


def settled(time, values, level, at, tolerance):
    """Whether values sit within tolerance of level at time `at`."""
    time = numpy.asarray(time)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s is outside the run")
    return abs(float(numpy.interp(at, time, values)) - level) <= tolerance


def mean_between(time, values, start, stop):
    """Time average of values over [start, stop]."""
    time = numpy.asarray(time)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate([[start], time[inside], [stop]])
    samples = numpy.interp(points, time, values)
    return float(numpy.sum(0.5 * (samples[1:] + samples[:-1]) * numpy.diff(points)) / (stop - start))
