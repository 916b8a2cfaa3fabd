# ==========================================================================
# errors.py   exceptions raised by the generator
# ==========================================================================


class KitError(Exception):
    """A kit file is missing, unreadable or lacks a value the frame needs."""


class ParameterError(ValueError):
    """A circuit parameter is out of range or of the wrong type."""


class PlaceError(Exception):
    """No row order of the devices can be drawn."""


class RouteError(Exception):
    """The channel has too few tracks for a net."""

    def __init__(self, net, needed, available, message="", points=()):
        self.net = net
        self.points = list(points)
        self.needed = needed
        self.available = available
        text = message or f"net {net}: channel short of tracks ({needed} needed, {available} available)"
        super().__init__(text)
