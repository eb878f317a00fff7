import dataclasses

from .loop import Controls, Loop

# reference periods in one clk_ref4 cycle
QUARTER = 4
# fixed waits of the sequencer before the oscillator and the search
BIAS_WAIT_S = 2.0e-6
START_WAIT_S = 0.2e-6
TRIAL_CYCLES = 64
FINAL_CYCLES = 128
# clk_ref4 cycles after each band change before a count starts
SETTLE_CYCLES = 8
LOCK_CYCLES = 16
LIMIT_S = 60e-6


@dataclasses.dataclass
class ColdStart:
    time_s: float | None
    band: int | None
    counts: list
    cal_fail: bool


def count(loop, band, cycles):
    """Tap edges (quarter cycles of the /128 tap) over a number of clk_ref4 cycles."""
    controls = Controls(band=band, vco_en=True, cal=True, release=True)
    for _ in range(SETTLE_CYCLES * QUARTER):
        loop.period(controls)
    edges = 0
    for _ in range(cycles * QUARTER):
        edges += len(loop.period(controls).tap_edges)
    return edges


def search(loop):
    """Four binary trials, then the chosen code and its neighbour over the longer count."""
    counts = []
    code = 0
    target = TRIAL_CYCLES * QUARTER
    for bit in (8, 4, 2, 1):
        trial = code | bit
        found = count(loop, trial, TRIAL_CYCLES)
        counts.append((trial, found))
        # the bands fall with the code, so a fast count keeps the bit
        if found > target:
            code = trial

    target = FINAL_CYCLES * QUARTER
    chosen = count(loop, code, FINAL_CYCLES)
    counts.append((code, chosen))
    neighbour = code + 1 if chosen > target else code - 1
    if not 0 <= neighbour <= 15:
        fail = (code == 15 and chosen > target) or (code == 0 and chosen < target)
        return code, counts, fail
    other = count(loop, neighbour, FINAL_CYCLES)
    counts.append((neighbour, other))
    if chosen == 0 and other == 0:
        return code, counts, True
    if abs(other - target) < abs(chosen - target):
        code = neighbour
    return code, counts, False


def cold_start(parameters, oscillator_starts=True, limit_s=LIMIT_S):
    """Time from power-up to a lock flag after 16 clean clk_ref4 cycles."""
    loop = Loop(parameters, band=0, oscillator_starts=oscillator_starts)
    start = Controls(band=0, vco_en=True, cal=True)
    for _ in range(round(START_WAIT_S / parameters.period_s)):
        loop.period(start)
    code, counts, fail = search(loop)
    if fail:
        return ColdStart(None, None, counts, True)

    # divider preset again, then released through retime with the pump on
    loop.period(Controls(band=code, vco_en=True, cp_en=True))
    closed = Controls(band=code, vco_en=True, cp_en=True, release=True, track_hold=False)
    clean = 0
    while BIAS_WAIT_S + loop.time < limit_s:
        dirty = False
        for k in range(QUARTER):
            period = loop.period(dataclasses.replace(closed, clear=(k == 0)))
            dirty = dirty or period.lock_flag
        clean = 0 if dirty else clean + 1
        if clean == LOCK_CYCLES:
            return ColdStart(BIAS_WAIT_S + loop.time, code, counts, False)
    return ColdStart(None, code, counts, False)
