# ==========================================================================
# plan.py   what the characteriser simulates for each cell
# ==========================================================================

import itertools
from dataclasses import dataclass, field

from ..circuits import registry
from .decks import HOLD_WINDOW
from .verilog import _pulldown_tokens


class PlanError(Exception):
    pass


# ==========================================================================
# Indexes
# ==========================================================================

# input slew (20 to 80%) in ns and output load in pF, 5 x 5 for each cell
SLEWS = {
    "domino": (0.0186, 0.05, 0.1, 0.2, 0.4),
    "doe":    (0.0186, 0.05, 0.1, 0.2, 0.4),
    "tspc":   (0.0186, 0.1, 0.3, 0.6, 1.263),
}
LOADS = {
    "domino": (0.001, 0.004, 0.01, 0.02, 0.04),
    "doe":    (0.001, 0.004, 0.01, 0.02, 0.04),
    "tspc":   (0.001, 0.004, 0.01, 0.02, 0.04),
}

# A TSPC stage toggled twice on a clock of 2.5 ns (20 to 80%) at tt, so the
# clock of a TSPC cell stops at 1.263 ns, a point of the kit's index
TSPC_CLOCK_LIMIT = 1.263

# the nodes of the three stages; a capture near a constraint's boundary can
# leave one between the rails, and it then drifts Q over later nanoseconds
TSPC_NODES       = ("n1", "n2", "n3")

# constraint grid: the kit's 4 x 4 on data, and on the clock up to its limit
DATA_SLEWS       = (0.0186, 0.51636, 1.263, 2.5074)
CLOCK_SLEWS      = (0.0186, 0.2, 0.51636, 1.263)

# edges that only lead up to a measurement, 20 to 80% in ns
QUICK = 0.0186


@dataclass(frozen=True)
class Event:
    """One input edge; `output` and `edge` name the switching output, if measured."""
    pin:    str
    level:  int
    output: str = ""
    edge:   str = ""


@dataclass(frozen=True)
class Arc:
    """A timing arc: the related pin, the output, and the runs that show it."""
    related: str
    output:  str
    sense:   str
    edges:   tuple                 # "rise", "fall" or both, of the output
    runs:    tuple                 # one Run for each side state
    split:   bool = False          # each run shows one of the edges


@dataclass(frozen=True)
class Run:
    """Start levels, edges at the quick slew, then measured edges at the point's slew."""
    name:    str
    start:   tuple                 # ((pin, level), ...)
    lead:    tuple                 # Events at the quick slew
    events:  tuple                 # Events at the point's slew


@dataclass(frozen=True)
class State:
    """A leakage state: the input levels and the edges that reach it."""
    when:    str
    start:   tuple
    lead:    tuple


@dataclass(frozen=True)
class Toggle:
    """An input that rises and falls while no output switches, for capacitance and energy.

    `when` is the Liberty condition of its energy, or "" where one figure serves.
    """
    pin:     str
    start:   tuple
    lead:    tuple
    when:    str = ""


@dataclass(frozen=True)
class Check:
    """A setup, hold or pulse width, found by bisection on the constraint grid.

    `kind` is "setup", "hold", "high" or "low"; `edge` is the data pin's edge
    for setup and hold, or the level that the flip-flop stores for a pulse.
    """
    kind:    str
    pin:     str
    edge:    str

    @property
    def name(self):
        return f"{self.kind}_{self.pin}_{self.edge}"


@dataclass
class Plan:
    cell:     str
    inputs:   list                 # every input pin, in port order
    output:   str
    function: str                  # Liberty function of the output
    slews:    tuple
    loads:    tuple
    arcs:     list = field(default_factory=list)
    states:   list = field(default_factory=list)
    toggles:  list = field(default_factory=list)
    storage:  dict = field(default_factory=dict)
    flop:     dict = field(default_factory=dict)      # ff group: names, clocked_on, next_state
    clock:    str = ""
    limits:   dict = field(default_factory=dict)      # max_transition of input pins, ns
    initial:  tuple = ()                              # ((inner net, level), ...) at power-up
    checks:   list = field(default_factory=list)
    parked:   float = HOLD_WINDOW                     # park before the steady leakage point, s
    nodes:    tuple = ()                              # inner storage nets a check must find settled

    def points(self):
        """Delay points of the plan: every side-state run at every slew and load."""
        return sum(len(arc.runs) for arc in self.arcs) * len(self.slews) * len(self.loads)

    def runs(self):
        """Every side-state run of every arc, once (arcs may share a run)."""
        found = {}
        for arc in self.arcs:
            for run in arc.runs:
                found.setdefault(run.name, run)
        return list(found.values())


# ==========================================================================
# Pull-down network
# ==========================================================================

def pulldown_conducts(pulldown, inputs, levels):
    """Whether the pull-down expression conducts at the given input levels."""
    tokens = _pulldown_tokens(pulldown, inputs)
    words = {"&": " and ", "|": " or ", "(": "(", ")": ")"}
    text = "".join(words.get(token, f"levels[{token!r}]") for token in tokens)
    return bool(eval(text, {"__builtins__": {}}, {"levels": levels}))


def input_states(inputs):
    for values in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, values))


def when_text(levels):
    return "&".join(name if value else f"!{name}" for name, value in levels.items())


def levels_tuple(levels):
    return tuple(sorted(levels.items()))


def run_name(pin, levels):
    """A run's name: its pin and the levels of the others, such as CLK_A_nB."""
    return f"{pin}_{when_text(levels).replace('&', '_').replace('!', 'n')}"


def data_arcs(cell, inputs, pulldown, clocks, lead, output, edge, sense):
    """Arcs of the inputs that complete the pull-down, each run from every side state.

    `clocks` holds the clock levels at the start and `lead` the clock edges
    that come before the input rises.
    """
    arcs = []
    for pin in inputs:
        runs = []
        for levels in input_states(inputs):
            if levels[pin] or pulldown_conducts(pulldown, inputs, levels):
                continue
            if not pulldown_conducts(pulldown, inputs, {**levels, pin: 1}):
                continue
            side = {name: value for name, value in levels.items() if name != pin}
            runs.append(Run(run_name(pin, side), levels_tuple({**levels, **clocks}), lead,
                            (Event(pin, 1, output, edge),)))
        if not runs:
            raise PlanError(f"{cell}: input {pin} never discharges the node")
        arcs.append(Arc(pin, output, sense, (edge,), tuple(runs)))
    return arcs


def on_when(pulldown):
    """Liberty condition under which the pull-down conducts."""
    return f"({pulldown.replace(' ', '')})"


def off_when(pulldown):
    return f"!({pulldown.replace(' ', '')})"


# ==========================================================================
# Domino
# ==========================================================================

def domino_plan(cell, inputs, pulldown, clock="CLK", output="X"):
    plan = Plan(cell, list(inputs) + [clock], output, f"{clock}&{on_when(pulldown)}",
                SLEWS["domino"], LOADS["domino"])

    # clock arc: evaluation rises, precharge falls, for every discharging state
    runs = []
    for levels in input_states(inputs):
        if pulldown_conducts(pulldown, inputs, levels):
            start = levels_tuple({**levels, clock: 0})
            runs.append(Run(run_name(clock, levels), start, (),
                            (Event(clock, 1, output, "rise"), Event(clock, 0, output, "fall"))))
    plan.arcs.append(Arc(clock, output, "positive_unate", ("rise", "fall"), tuple(runs)))

    # data arcs: an input that completes the pull-down during evaluation
    plan.arcs += data_arcs(cell, inputs, pulldown, {clock: 0}, (Event(clock, 1),), output, "rise",
                           "positive_unate")

    # leakage states: the clock parked each way with every input state
    for clock_level in (0, 1):
        for levels in input_states(inputs):
            lead = (Event(clock, 1),) if clock_level else ()
            plan.states.append(State(when_text({**levels, clock: clock_level}),
                                     levels_tuple({**levels, clock: 0}), lead))

    # toggles: inputs in precharge, the clock with the pull-down off
    low = {name: 0 for name in inputs}
    for pin in inputs:
        plan.toggles.append(Toggle(pin, levels_tuple({**low, clock: 0}), ()))
    plan.toggles.append(Toggle(clock, levels_tuple({**low, clock: 0}), (), off_when(pulldown)))
    return plan


# ==========================================================================
# DOE
# ==========================================================================

def doe_plan(cell, inputs, pulldown, clock="CLK", delayed="CLKD", output="Y"):
    plan = Plan(cell, list(inputs) + [clock, delayed], output, f"{delayed}&IQ",
                SLEWS["doe"], LOADS["doe"])

    # The node is a latch, open with data 1 while CLK is low and open with data 0
    # while the pull-down conducts, because an input that falls after a discharge
    # leaves Y low until the next precharge. It has an enable and no preset or
    # clear, because OpenSTA's power report crashes on a latch without an enable.
    plan.storage = {"names": ("IQ", "IQN"), "enable": f"!{clock}|{on_when(pulldown)}", "data_in": f"!{clock}"}

    # delayed clock arc: Y rises with CLKD on a held node, falls with CLKD before CLK
    runs = []
    for levels in input_states(inputs):
        if not pulldown_conducts(pulldown, inputs, levels):
            start = levels_tuple({**levels, clock: 0, delayed: 0})
            runs.append(Run(run_name(delayed, levels), start,
                            (Event(clock, 1),),
                            (Event(delayed, 1, output, "rise"), Event(delayed, 0, output, "fall"))))
    plan.arcs.append(Arc(delayed, output, "positive_unate", ("rise", "fall"), tuple(runs)))

    # data arcs: an input that completes the pull-down once CLKD is high
    plan.arcs += data_arcs(cell, inputs, pulldown, {clock: 0, delayed: 0},
                           (Event(clock, 1), Event(delayed, 1)), output, "fall", "negative_unate")

    # leakage states: precharge, evaluation with CLKD low, and with CLKD high
    for clocks in ((0, 0), (1, 0), (1, 1)):
        for levels in input_states(inputs):
            lead = tuple(Event(pin, 1) for pin, level in zip((clock, delayed), clocks) if level)
            plan.states.append(State(when_text({**levels, clock: clocks[0], delayed: clocks[1]}),
                                     levels_tuple({**levels, clock: 0, delayed: 0}), lead))

    # toggles: inputs in precharge; CLK on a node that discharges and is precharged
    # again while Y stays low; CLKD on a discharged node. The pins cannot show at
    # the falling CLK whether the node discharged, since an input may fall after
    # the discharge, so CLK takes the energy of the discharging cycle.
    low = {name: 0 for name in inputs}
    high = {name: 1 for name in inputs}
    for pin in inputs:
        plan.toggles.append(Toggle(pin, levels_tuple({**low, clock: 0, delayed: 0}), ()))
    plan.toggles.append(Toggle(clock, levels_tuple({**high, clock: 0, delayed: 0}), ()))
    plan.toggles.append(Toggle(delayed, levels_tuple({**high, clock: 0, delayed: 0}), (Event(clock, 1),)))
    return plan


# ==========================================================================
# TSPC flip-flop and divider
# ==========================================================================

def tspc_dff_plan(cell, data="D", clock="CLK", output="Q"):
    plan = Plan(cell, [data, clock], output, "IQ", SLEWS["tspc"], LOADS["tspc"], clock=clock,
                flop={"names": ("IQ", "IQN"), "clocked_on": clock, "next_state": data},
                limits={data: max(DATA_SLEWS), clock: TSPC_CLOCK_LIMIT}, nodes=TSPC_NODES)

    # clock arc: a rising edge that takes in new data, each way
    runs = []
    for level, edge in ((1, "rise"), (0, "fall")):
        start = levels_tuple({data: 1 - level, clock: 0})
        lead = (Event(clock, 1), Event(clock, 0), Event(data, level))
        runs.append(Run(f"{clock}_{edge}", start, lead, (Event(clock, 1, output, edge),)))
    plan.arcs.append(Arc(clock, output, "non_unate", ("rise", "fall"), tuple(runs), split=True))

    # leakage states: the clock parked each way, every data level and stored level
    for clock_level in (0, 1):
        for stored in (0, 1):
            for level in (0, 1):
                if clock_level:
                    lead = (Event(clock, 1),)
                else:
                    lead = (Event(clock, 1), Event(clock, 0))
                if level != stored:
                    lead += (Event(data, level),)
                plan.states.append(State(when_text({clock: clock_level, data: level, output: stored}),
                                         levels_tuple({data: stored, clock: 0}), lead))

    # toggles: data with the clock each way; the clock with data equal to Q
    for clock_level in (0, 1):
        lead = (Event(clock, 1),) if clock_level else ()
        plan.toggles.append(Toggle(data, levels_tuple({data: 0, clock: 0}), lead,
                                   when_text({clock: clock_level})))
    for level in (0, 1):
        plan.toggles.append(Toggle(clock, levels_tuple({data: level, clock: 0}),
                                   (Event(clock, 1), Event(clock, 0)),
                                   when_text({data: level, output: level})))

    # setup and hold of data, and the clock's pulse widths with either level stored
    plan.checks = [Check(kind, data, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]
    plan.checks += [Check(kind, clock, edge) for kind in ("high", "low") for edge in ("rise", "fall")]
    return plan


def tspc_div2_plan(cell, clock="CLK", output="Q", state="n3"):
    # n3, the inverse of Q, starts high, so every run starts with Q low
    plan = Plan(cell, [clock], output, "IQ", SLEWS["tspc"], LOADS["tspc"], clock=clock,
                flop={"names": ("IQ", "IQN"), "clocked_on": clock, "next_state": "IQN"},
                limits={clock: TSPC_CLOCK_LIMIT}, initial=((state, 1),), nodes=TSPC_NODES)

    # clock arc: Q rises at the first rising edge and falls at the second
    start = levels_tuple({clock: 0})
    runs = (Run(f"{clock}_rise", start, (), (Event(clock, 1, output, "rise"),)),
            Run(f"{clock}_fall", start, (Event(clock, 1), Event(clock, 0)), (Event(clock, 1, output, "fall"),)))
    plan.arcs.append(Arc(clock, output, "non_unate", ("rise", "fall"), runs, split=True))

    # leakage states: the clock parked each way with either stored level
    leads = {(0, 0): (), (1, 1): (Event(clock, 1),),
             (0, 1): (Event(clock, 1), Event(clock, 0)),
             (1, 0): (Event(clock, 1), Event(clock, 0), Event(clock, 1))}
    for (clock_level, stored), lead in leads.items():
        plan.states.append(State(when_text({clock: clock_level, output: stored}), start, lead))

    # Q moves at every rising clock edge, so the clock's energy there is the
    # arc's, and its toggle is judged only on the falling edge
    plan.toggles.append(Toggle(clock, start, ()))

    # pulse widths, from either stored level
    plan.checks = [Check(kind, clock, edge) for kind in ("high", "low") for edge in ("rise", "fall")]
    return plan


# ==========================================================================
# Cells
# ==========================================================================

PLANNERS = {"domino": domino_plan, "doe": doe_plan, "tspc_dff": tspc_dff_plan, "tspc_div2": tspc_div2_plan}


def plan_of(cell):
    """The plan of a cell, from the model terms of its circuit definition."""
    cells = registry()
    if cell not in cells:
        raise PlanError(f"no circuit definition for {cell}; known: {', '.join(sorted(cells))}")
    terms = dict(cells[cell]().model)
    kind = terms.pop("kind", None)
    if kind not in PLANNERS:
        raise PlanError(f"{cell}: no characterisation plan for kind {kind!r}")
    return PLANNERS[kind](cell, **terms)
