# ==========================================================================
# place.py   row placer: folding, diffusion sharing, column alignment
# ==========================================================================

import itertools
import math
from dataclasses import dataclass

from .devices import snap_down

GRID = 0.005
from .errors import PlaceError


@dataclass(frozen=True)
class Finger:
    device: str
    kind:   str
    left:   str
    gate:   str
    right:  str
    width:  float
    length: float = 0.13

    def flipped(self):
        return Finger(self.device, self.kind, self.right, self.gate, self.left, self.width, self.length)


@dataclass(frozen=True)
class Lane:
    """What one row holds at one lane: a diffusion net or a gate finger."""
    diffusion: str = ""
    finger:    Finger = None


# --------------------------------------------------------------------------
# folding
# --------------------------------------------------------------------------

def fold(device, limit, longest=None):
    if longest is not None and device.length > longest + 1e-9:
        raise PlaceError(f"{device.name}: length {device.length} um is over the {longest} um "
                         f"that a gate lane holds")
    count = max(1, math.ceil(device.width / limit - 1e-6))
    share = snap_down(device.width / count)
    steps = int(round((device.width - share * count) / GRID))
    widths = [round(share + GRID, 4)] * steps + [share] * (count - steps)
    return [Finger(device.name, device.kind, device.drain, device.gate, device.source, w,
                   device.length) for w in widths]


# --------------------------------------------------------------------------
# row orders
# --------------------------------------------------------------------------

def row_lanes(sequence):
    """Lanes of a row: diffusion, gate, diffusion, with an empty gate lane at a break."""
    lanes = [Lane(diffusion=sequence[0].left)]
    for previous, finger in zip((None,) + tuple(sequence[:-1]), sequence):
        if previous is not None and previous.right != finger.left:
            lanes += [Lane(), Lane(diffusion=finger.left)]
        lanes += [Lane(finger=finger), Lane(diffusion=finger.right)]
    return lanes


def breaks(sequence):
    return sum(1 for a, b in zip(sequence, sequence[1:]) if a.right != b.left)


def row_orders(fingers, keep=24):
    """Orders of a row with the fewest diffusion breaks, deterministic."""
    if not fingers:
        return [[]]
    best, found = None, []
    seen = set()
    for order in itertools.permutations(range(len(fingers))):
        for flips in itertools.product((False, True), repeat=len(fingers)):
            sequence = tuple(fingers[i].flipped() if f else fingers[i] for i, f in zip(order, flips))
            count = breaks(sequence)
            if best is not None and count > best:
                continue
            key = tuple((f.left, f.gate, f.right, f.width) for f in sequence)
            mirror = tuple((f.right, f.gate, f.left, f.width) for f in reversed(sequence))
            if key in seen or mirror in seen:
                continue
            if best is None or count < best:
                best, found, seen = count, [], set()
            seen.add(key)
            found.append(sequence)
    found.sort(key=lambda s: [(f.left, f.gate, f.right, f.width) for f in s])
    return found[:keep]


def placements(circuit, template, keep=24):
    """Candidate pairs of PMOS and NMOS lane lists, both rows starting at lane 0 or shifted."""
    limits = {"nmos": template.nmos_finger_max, "pmos": template.pmos_finger_max}
    rows = {}
    for kind in ("pmos", "nmos"):
        fingers = []
        for device in circuit.devices:
            if device.kind == kind:
                fingers += fold(device, limits[kind], template.longest_gate)
        rows[kind] = [row_lanes(order) for order in row_orders(fingers, keep)] if fingers else [[]]
    if not rows["pmos"][0] and not rows["nmos"][0]:
        raise PlaceError(f"{circuit.name}: no devices to place")
    result = []
    for top in rows["pmos"]:
        for bottom in rows["nmos"]:
            for shift in range(-max(len(bottom), 1) + 1, max(len(top), 1), 2):
                if shift % 2:
                    continue
                top_lanes = [Lane()] * max(-shift, 0) + list(top)
                bottom_lanes = [Lane()] * max(shift, 0) + list(bottom)
                width = max(len(top_lanes), len(bottom_lanes))
                top_lanes += [Lane()] * (width - len(top_lanes))
                bottom_lanes += [Lane()] * (width - len(bottom_lanes))
                result.append((top_lanes, bottom_lanes))
    return result
