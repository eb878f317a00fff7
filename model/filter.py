import math


def segment(parameters, v2, v1, current, hold, park, cal):
    """The filter over a stretch of constant pump current and switch settings.

    v2 is vctrl on C2 and v1 the voltage of C1. Returns a function of the time into the stretch
    that gives (v2, v1, integral of v2, second integral of v2).
    """
    p = parameters
    if cal:
        return _tied(p, v1, hold)
    if park:
        return _parked(p, v1, hold)
    if hold:
        return _held(p, v2, v1, current)
    return _joined(p, v2, v1, current)


def _joined(p, v2, v1, current):
    total = p.c1_f + p.c2_f
    tau = p.r_ohm * p.c1_f * p.c2_f / total
    charge = p.c1_f * v1 + p.c2_f * v2
    difference = v2 - v1
    final = current * p.r_ohm * p.c1_f / total

    def at(t):
        decay = math.exp(-t / tau)
        d = final + (difference - final) * decay
        v2_t = (charge + current * t + p.c1_f * d) / total
        area_d = final * t + (difference - final) * tau * (1.0 - decay)
        area = (charge * t + 0.5 * current * t * t + p.c1_f * area_d) / total
        second_d = 0.5 * final * t * t + (difference - final) * tau * (t - tau * (1.0 - decay))
        second = (0.5 * charge * t * t + current * t ** 3 / 6 + p.c1_f * second_d) / total
        return v2_t, v2_t - d, area, second
    return at


def _held(p, v2, v1, current):
    slope = current / p.c2_f

    def at(t):
        return (v2 + slope * t, v1 - p.droop_v_per_s * t, v2 * t + 0.5 * slope * t * t,
                0.5 * v2 * t * t + slope * t ** 3 / 6)
    return at


def _parked(p, v1, hold):
    # with C1 joined, the buffer's offset across R slowly charges C1
    rate = -p.droop_v_per_s if hold else p.park_offset_v / (p.r_ohm * p.c1_f)
    start = v1 + p.park_offset_v

    def at(t):
        c1 = v1 + rate * t
        return (c1 + p.park_offset_v, c1, start * t + 0.5 * rate * t * t,
                0.5 * start * t * t + rate * t ** 3 / 6)
    return at


def _tied(p, v1, hold):
    tau = p.r_ohm * p.c1_f

    def at(t):
        if hold:
            c1 = v1 - p.droop_v_per_s * t
        else:
            c1 = p.vmid_v + (v1 - p.vmid_v) * math.exp(-t / tau)
        return p.vmid_v, c1, p.vmid_v * t, 0.5 * p.vmid_v * t * t
    return at
