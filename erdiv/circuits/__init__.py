# ==========================================================================
# circuits   circuit definitions of the ERDIV cells
# ==========================================================================

from ..errors import ParameterError

MIN_WIDTH  = 0.15
MIN_LENGTH = 0.13


def multiple(name, value):
    """A size in multiples of the minimum device: an integer of 1 or more."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} must be a whole multiple of the minimum device, got {value!r}")
    if value < 1:
        raise ParameterError(f"{name} must be 1 or more, got {value}")
    return value


def width(count):
    return round(count * MIN_WIDTH, 4)


def registry():
    from . import doe, domino, tspc
    return {**domino.CELLS, **doe.CELLS, **tspc.CELLS}
