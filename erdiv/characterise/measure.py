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
    """First time after `after` at which values pass level on a rising or falling edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, got {edge!r}")
    time, values = numpy.asarray(time), numpy.asarray(values)
    start = int(numpy.searchsorted(time, after))
    if edge == "rise":
        below, above = values[start:-1] < level, values[start + 1:] >= level
    else:
        below, above = values[start:-1] > level, values[start + 1:] <= level
    hits = numpy.nonzero(below & above)[0]
    if hits.size == 0:
        raise MeasureError(f"no {edge} through {level:.4g} after {after:.4g} s")
    index = start + int(hits[0])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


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
