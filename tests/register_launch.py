import math
from dataclasses import dataclass

# the library's slews run from 20% to 80% of the swing
SLEW_SHARE = 0.6

# times in ns: a first rising edge stores the level that Q leaves, the second one launches the edge
STORE = 0.5
LAUNCH = 3.0


@dataclass
class Launch:
    clock: str
    data: str
    launch: float
    stop: float


# the sources that make a rising-edge flip-flop launch the edge of Q that a timing path starts with. The clock
# ramps are straight, with STA's clock slew from 20% to 80%, and D changes while the clock is low in between.
def launch_sources(clock_node, data_node, vdd, clock_slew, q_rises):
    if not (math.isfinite(clock_slew) and clock_slew > 0):
        raise ValueError(f"clock slew {clock_slew} ns is not positive")
    ramp = clock_slew / SLEW_SHARE
    fall = (STORE + LAUNCH) / 2
    if ramp >= fall - STORE:
        raise ValueError(f"a clock ramp of {ramp:.3f} ns does not fit between the edges")
    edges = [(STORE, 0.0, vdd), (fall, vdd, 0.0), (LAUNCH, 0.0, vdd)]
    points = [(0.0, 0.0)]
    for middle, start, end in edges:
        points += [(middle - ramp / 2, start), (middle + ramp / 2, end)]
    clock = f"vclock {clock_node} 0 pwl({' '.join(f'{t:.6f}n {v:g}' for t, v in points)})"

    before, after = (0.0, vdd) if q_rises else (vdd, 0.0)
    change = (fall + LAUNCH) / 2
    data = f"vdata {data_node} 0 pwl(0 {before:g} {change - 0.005:.6f}n {before:g} {change + 0.005:.6f}n {after:g})"
    return Launch(clock, data, LAUNCH, LAUNCH + 2.0)


# the measure from the launching clock edge to the 50% point of a node's edge
def launch_measure(name, clock_node, node, vdd, rises):
    half = vdd / 2
    start = LAUNCH - 0.5
    return (f"meas tran {name} trig v({clock_node}) val={half:g} td={start:g}n rise=1 "
            f"targ v({node}) val={half:g} td={start:g}n {'rise' if rises else 'fall'}=1")
