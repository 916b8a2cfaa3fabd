# ==========================================================================
# domino.py   footed Domino gates with keeper
# ==========================================================================

from ..netlist import Circuit, Device
from . import MIN_LENGTH, multiple, width

# fixed device multiples
PULLDOWN = 3          # series NMOS and foot
INV_P    = 6          # output inverter, high-skewed for the rising evaluation edge
INV_N    = 2


def and2(precharge=5, keeper=1, drive=1):
    precharge = multiple("precharge", precharge)
    keeper = multiple("keeper", keeper)
    drive = multiple("drive", drive)
    name = f"erdiv_domino_and2_p{precharge}k{keeper}_{drive}"
    circuit = Circuit(name, ["A", "B", "CLK", "X", "VDD", "VSS"], origin="erdiv.circuits.domino",
                      model={"inputs": ["A", "B"], "pulldown": "A & B", "clock": "CLK", "output": "X"})
    length = MIN_LENGTH
    circuit.devices = [
        Device("MP_pre",  "pmos", "dyn", "CLK", "VDD", width(precharge), length),
        Device("MP_keep", "pmos", "dyn", "X",   "VDD", width(keeper), length),
        Device("MN_a",    "nmos", "dyn", "A",   "s1",  width(PULLDOWN), length),
        Device("MN_b",    "nmos", "s1",  "B",   "s2",  width(PULLDOWN), length),
        Device("MN_foot", "nmos", "s2",  "CLK", "VSS", width(PULLDOWN), length),
        Device("MP_out",  "pmos", "X",   "dyn", "VDD", width(INV_P * drive), length),
        Device("MN_out",  "nmos", "X",   "dyn", "VSS", width(INV_N * drive), length),
    ]
    return circuit


CELLS = {"erdiv_domino_and2_p5k1_1": lambda: and2(5, 1, 1)}
