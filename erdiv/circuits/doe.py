# ==========================================================================
# doe.py   Delayed Output Evaluation (DOE) gates with keeper
# ==========================================================================

from ..netlist import Circuit, Device
from . import MIN_LENGTH, multiple, width
from .domino import PULLDOWN, dynamic_stage

# fixed device multiples; the dynamic stage is the Domino AND2's
FB_P     = 2          # feedback inverter, drives the keeper only
FB_N     = 1
NAND_P   = 2          # static NAND2 of the dynamic node and CLKD
NAND_N   = 3
OUT_P    = 6          # output inverter
OUT_N    = 3

PORTS    = ["A", "B", "CLK", "CLKD", "Y", "VDD", "VSS"]


def doe_nand2(name, precharge, keeper, pulldown, out_p=OUT_P, out_n=OUT_N, origin="erdiv.circuits.doe"):
    """The DOE NAND2, Y = CLKD & !(A & B), with the keeper on its feedback inverter."""
    for label, value in (("precharge", precharge), ("keeper", keeper), ("pulldown", pulldown),
                         ("output PMOS", out_p), ("output NMOS", out_n)):
        multiple(label, value)
    circuit = Circuit(name, list(PORTS), origin=origin,
                      model={"kind": "doe", "inputs": ["A", "B"], "pulldown": "A & B", "clock": "CLK",
                             "delayed": "CLKD", "output": "Y"})
    length = MIN_LENGTH
    circuit.devices = dynamic_stage(precharge, keeper, pulldown, "fb") + [
        # feedback inverter
        Device("MP_fb",       "pmos", "fb",  "dyn",  "VDD", width(FB_P), length),
        Device("MN_fb",       "nmos", "fb",  "dyn",  "VSS", width(FB_N), length),
        # NAND2 of the node and CLKD
        Device("MP_nd_dyn",   "pmos", "nd",  "dyn",  "VDD", width(NAND_P), length),
        Device("MP_nd_clkd",  "pmos", "nd",  "CLKD", "VDD", width(NAND_P), length),
        Device("MN_nd_dyn",   "nmos", "nd",  "dyn",  "s3",  width(NAND_N), length),
        Device("MN_nd_clkd",  "nmos", "s3",  "CLKD", "VSS", width(NAND_N), length),
        # output inverter
        Device("MP_out",      "pmos", "Y",   "nd",   "VDD", width(out_p), length),
        Device("MN_out",      "nmos", "Y",   "nd",   "VSS", width(out_n), length),
    ]
    return circuit


def nand2(precharge=5, keeper=1, drive=1):
    precharge = multiple("precharge", precharge)
    keeper = multiple("keeper", keeper)
    drive = multiple("drive", drive)
    name = f"erdiv_doe_nand2_p{precharge}k{keeper}_{drive}"
    return doe_nand2(name, precharge, keeper, PULLDOWN, OUT_P * drive, OUT_N * drive)


CELLS = {"erdiv_doe_nand2_p5k1_1": lambda: nand2(5, 1, 1)}
