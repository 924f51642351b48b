# ============================================================================
# timing.py : clock period and wake latency for the logic bench
# ============================================================================

import sys

from . import equations, predict
from .parameters import ParameterError, load

# The first ramp runs while the bias starts, which the ramp from 0 V and td
# do not cover. On the extracted macro (osc deck of the model bench) the
# first edge came 21 ns (tt) and 33 ns (fast) before them but 59 ns after
# them at slow, so 60 ns is added and the model's first edge is a late bound.
STARTUP_S = 60e-9


def first_edge(parameters):
    """Release of PD to the first OSC rising edge: CA ramps from 0 V, since
    it is parked there, then td and the start-up allowance."""
    ir = predict.string_current(parameters, parameters.code)
    ic_mid = equations.charge_current(ir, parameters.mirror_a)
    ramp = equations.ramp_time(parameters.cap_a, 0.0, parameters.vref, ic_mid,
                               parameters.droop_a, parameters.mid_level)
    return ramp + parameters.delay_a + parameters.startup


def clock_timing(parameters):
    """(period_ns, first_edge_ns) at the set's own code, supply and temp."""
    period = 1 / predict.frequency(parameters, parameters.code)
    return period * 1e9, first_edge(parameters) * 1e9


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m model.timing PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        period_ns, first_edge_ns = clock_timing(load(arguments[0]))
    except ParameterError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    print(f"period_ns = {period_ns:.4f}")
    print(f"first_edge_ns = {first_edge_ns:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
