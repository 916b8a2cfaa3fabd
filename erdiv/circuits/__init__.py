# ==========================================================================
# circuits   circuit definitions of the ERDIV cells
# ==========================================================================

from ..errors import ParameterError

MIN_WIDTH  = 0.15
MIN_LENGTH = 0.13
NMOS_ROW   = 0.74         # NMOS diffusion row of sg13g2_nand2_1, the widest finger


def multiple(name, value):
    """A size in multiples of the minimum device: an integer of 1 or more."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} must be a whole multiple of the minimum device, got {value!r}")
    if value < 1:
        raise ParameterError(f"{name} must be 1 or more, got {value}")
    return value


def width(count):
    return round(count * MIN_WIDTH, 4)


def chains(total, row=NMOS_ROW):
    """Parallel chains that a series stack of this width folds into, and each one's width.

    A chain's inner nodes are uncontacted diffusion, and the chains together are the
    stack, because their inner nodes sit at equal potentials."""
    count = max(1, -(-round(total * 1000) // round(row * 1000)))
    return count, round(total / count, 4)


def registry():
    from . import doe, domino, tspc
    return {**domino.CELLS, **doe.CELLS, **tspc.CELLS}
