# ==========================================================================
# domino.py   footed Domino gates with keeper
# ==========================================================================

from ..netlist import Circuit, Device
from . import MIN_LENGTH, chains, multiple, width

# fixed device multiples, from the sizing sweep on extracted cells
PULLDOWN = 10         # series NMOS and foot
INV_P    = 12         # output inverter, high-skewed for the rising evaluation edge
INV_N    = 2

PORTS    = ["A", "B", "CLK", "X", "VDD", "VSS"]


def footed_and2(name, precharge, keeper, pulldown, out_p, out_n, origin="erdiv.circuits.domino"):
    """The footed Domino AND2 with every device multiple given."""
    for label, value in (("precharge", precharge), ("keeper", keeper), ("pulldown", pulldown),
                         ("output PMOS", out_p), ("output NMOS", out_n)):
        multiple(label, value)
    circuit = Circuit(name, list(PORTS), origin=origin,
                      model={"kind": "domino", "inputs": ["A", "B"], "pulldown": "A & B", "clock": "CLK",
                             "output": "X"})
    length = MIN_LENGTH
    circuit.devices = dynamic_stage(precharge, keeper, pulldown, "X") + [
        Device("MP_out",  "pmos", "X",   "dyn", "VDD", width(out_p), length),
        Device("MN_out",  "nmos", "X",   "dyn", "VSS", width(out_n), length),
    ]
    return circuit


def dynamic_stage(precharge, keeper, pulldown, keeper_gate):
    """Precharge, keeper and the footed A-B stack of the node dyn, shared with the DOE gates.

    The stack is written as parallel chains no wider than the NMOS row, each with its
    own inner nodes s1_k and s2_k."""
    length = MIN_LENGTH
    count, each = chains(width(pulldown))
    devices = [
        Device("MP_pre",  "pmos", "dyn", "CLK",       "VDD", width(precharge), length),
        Device("MP_keep", "pmos", "dyn", keeper_gate, "VDD", width(keeper), length),
    ]
    for k in range(1, count + 1):
        devices += [
            Device(f"MN_a_{k}",    "nmos", "dyn",     "A",   f"s1_{k}", each, length),
            Device(f"MN_b_{k}",    "nmos", f"s1_{k}", "B",   f"s2_{k}", each, length),
            Device(f"MN_foot_{k}", "nmos", f"s2_{k}", "CLK", "VSS",     each, length),
        ]
    return devices


def and2(precharge=5, keeper=1, drive=1):
    precharge = multiple("precharge", precharge)
    keeper = multiple("keeper", keeper)
    drive = multiple("drive", drive)
    name = f"erdiv_domino_and2_p{precharge}k{keeper}_{drive}"
    return footed_and2(name, precharge, keeper, PULLDOWN, INV_P * drive, INV_N * drive)


CELLS = {"erdiv_domino_and2_p5k1_1": lambda: and2(5, 1, 1)}
