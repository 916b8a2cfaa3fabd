# ==========================================================================
# tspc.py   TSPC flip-flop and divide-by-2
# ==========================================================================

from ..netlist import Circuit, Device
from . import MIN_LENGTH, multiple, width

# fixed device multiples
LATCH_P  = 3          # first stage, series PMOS of data and CLK
LATCH_N  = 2
PRE_P    = 2          # second stage, precharge PMOS
EVAL_N   = 3          # second stage, data and foot NMOS
THIRD_P  = 3          # third stage, PMOS from n2
THIRD_N  = 3          # third stage, series NMOS of CLK and n2
OUT_P    = 4          # output inverter
OUT_N    = 2


def tspc_stages(data, drive):
    """The three TSPC stages and the output inverter; n3 holds the inverse of Q."""
    length = MIN_LENGTH
    return [
        # first stage: n1 follows !data while CLK is low
        Device("MP1_d",   "pmos", "s1", data,  "VDD", width(LATCH_P), length),
        Device("MP1_clk", "pmos", "n1", "CLK", "s1",  width(LATCH_P), length),
        Device("MN1_d",   "nmos", "n1", data,  "VSS", width(LATCH_N), length),
        # second stage: n2 precharged while CLK is low, !n1 once it rises
        Device("MP2_clk", "pmos", "n2", "CLK", "VDD", width(PRE_P), length),
        Device("MN2_n1",  "nmos", "n2", "n1",  "s2",  width(EVAL_N), length),
        Device("MN2_clk", "nmos", "s2", "CLK", "VSS", width(EVAL_N), length),
        # third stage: n3 is !n2 while CLK is high, held while it is low
        Device("MP3_n2",  "pmos", "n3", "n2",  "VDD", width(THIRD_P), length),
        Device("MN3_clk", "nmos", "n3", "CLK", "s3",  width(THIRD_N), length),
        Device("MN3_n2",  "nmos", "s3", "n2",  "VSS", width(THIRD_N), length),
        # output inverter
        Device("MP_out",  "pmos", "Q",  "n3",  "VDD", width(OUT_P * drive), length),
        Device("MN_out",  "nmos", "Q",  "n3",  "VSS", width(OUT_N * drive), length),
    ]


def dff(drive=1):
    """Rising-edge TSPC D flip-flop with a static output inverter, Q = D at each rising CLK."""
    drive = multiple("drive", drive)
    circuit = Circuit(f"erdiv_tspc_dff_{drive}", ["D", "CLK", "Q", "VDD", "VSS"], origin="erdiv.circuits.tspc",
                      model={"kind": "tspc_dff", "data": "D", "clock": "CLK", "output": "Q"})
    circuit.devices = tspc_stages("D", drive)
    return circuit


def div2(drive=1):
    """The flip-flop with n3, the inverse of Q, fed to its data input: Q toggles at each rising CLK."""
    drive = multiple("drive", drive)
    circuit = Circuit(f"erdiv_tspc_div2_{drive}", ["CLK", "Q", "VDD", "VSS"], origin="erdiv.circuits.tspc",
                      model={"kind": "tspc_div2", "clock": "CLK", "output": "Q", "state": "n3"})
    circuit.devices = tspc_stages("n3", drive)
    return circuit


CELLS = {"erdiv_tspc_dff_1": lambda: dff(1), "erdiv_tspc_div2_1": lambda: div2(1)}
