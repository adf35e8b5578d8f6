#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# decision_tail.py    decision times of the noise bench's counted decisions
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise  # noqa: E402

# The counted run gets a long evaluation phase, so that every decision
# settles before it is read, and keeps the reset phase of the bench.
EVALUATION  = 12e-9
RESET       = noise.PERIOD - noise.EVALUATION
PERCENTILES = (50, 90, 99)


# ============================================================================
# Decision times
# ============================================================================

def decision_times(rows, vdd, cycles, period, evaluation, start, edge):
    """Time from the 50 % point of each rising clock edge to the first point
    at which the output difference reaches half the supply, one value a
    cycle after the first. A cycle that never gets there reads infinite."""
    if len(rows) < 2 or any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise noise.NoiseFailure("the output record is empty or runs backwards")
    times = []
    k = 0
    for cycle in range(1, cycles):
        rising = start + cycle * period + edge / 2
        closing = start + cycle * period + edge + evaluation
        if rows[-1][0] < closing:
            raise noise.NoiseFailure(f"the record ends before cycle {cycle} closes")
        while k + 1 < len(rows) and rows[k + 1][0] <= rising:
            k += 1
        found = math.inf
        for (t0, v0), (t1, v1) in zip(rows[k:], rows[k + 1:]):
            if t0 >= closing:
                break
            if abs(v1) >= vdd / 2 > abs(v0):
                found = t0 + (t1 - t0) * (vdd / 2 - abs(v0)) / (abs(v1) - abs(v0)) - rising
                break
            if abs(v0) >= vdd / 2 and t0 > rising:
                found = t0 - rising
                break
        times.append(found)
    return times


def percentile(values, share):
    """The smallest value that at least share percent of values do not exceed."""
    if not values:
        raise noise.NoiseFailure("no decision times")
    ordered = sorted(values)
    return ordered[max(0, math.ceil(share / 100 * len(ordered)) - 1)]


# ============================================================================
# Command line
# ============================================================================

def main():
    noise.EVALUATION = EVALUATION
    noise.PERIOD = RESET + EVALUATION
    try:
        header, netlist, vdd, folder = noise.inputs("decision times of the noise bench's counted decisions")
        result = noise.measure(header, netlist, vdd, folder)
        cycles = noise.CYCLES * len(noise.LEVELS) + 1
        rows = noise.read_columns(Path(folder) / "count" / "decisions.txt", 2)
        times = decision_times(rows, vdd, cycles, noise.PERIOD, noise.EVALUATION, noise.PERIOD / 2, noise.EDGE)
    except noise.NoiseFailure as failure:
        print(f"Error: {failure}")
        return 1
    print(f"vn_uv = {result['sigma'] * 1e6:.3f}")
    print(f"counted = {len(times)}")
    print(f"unsettled = {sum(1 for time in times if math.isinf(time))}")
    for share in PERCENTILES:
        print(f"tdec_p{share}_ns = {percentile(times, share) * 1e9:.4f}")
    print(f"tdec_max_ns = {max(times) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
