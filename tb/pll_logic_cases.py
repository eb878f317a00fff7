import json
import os

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from harness import (CONTROL, ENABLE, OVERRIDE, STANDBY, STATE_FAIL, STATE_SEARCH, STATE_STANDBY,
                     STATE_TRACK, STATUS, WAKE, Harness)
from model.loop import Loop
from parameters import (BAND_STEP_HZ, acceptable_band, corner_parameters, nearest_band,
                        target_hz, with_bands)

COLD_START_NS = 40_000
# a case that hangs ends here as an error
CASE_LIMIT_US = 200
RELOCK_NS = 1_000
# status crosses into the register clock through two flops and a two-sample filter
STATUS_DELAY_NS = 200
LOCK_ERROR_S = 50e-12


class Case:
    def __init__(self, name):
        self.name = name
        self.failures = []
        self.notes = []

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
        return condition

    def finish(self):
        with open(os.environ["LOGIC_RESULTS"], "a") as results:
            results.write(json.dumps({"case": self.name, "failures": self.failures,
                                      "notes": self.notes}) + "\n")
        assert not self.failures, "; ".join(self.failures)


async def started(dut, parameters, **options):
    harness = Harness(dut, Loop(parameters, **options))
    await harness.start()
    return harness


async def cold_start(case, harness, parameters):
    """Enable, wait for lock and check the band. Return the lock time after the write, or None."""
    written = await harness.write(CONTROL, ENABLE)
    locked = await harness.wait_for("lock", 1, COLD_START_NS)
    if not case.check(locked is not None, "no lock within %d us of enable" % (COLD_START_NS // 1000)):
        return None
    case.notes.append("locked %.2f us after enable" % ((locked - written) / 1000))
    band = int(harness.dut.band.value)
    case.check(acceptable_band(parameters, band),
               "band %d at %.4f GHz, nearest is %d at %.4f GHz"
               % (band, parameters.band_hz[band] / 1e9, nearest_band(parameters),
                  parameters.band_hz[nearest_band(parameters)] / 1e9))
    return locked - written


def check_phase_error(case, harness, when):
    error = harness.last.error_s
    case.check(error is not None and abs(error) < LOCK_ERROR_S,
               "phase error %s %s" % ("none" if error is None else "%.1f ps" % (error * 1e12), when))


async def expect_cal_fail(case, harness):
    await harness.write(CONTROL, ENABLE)
    fields = await harness.wait_status(lambda fields: fields["cal_fail"], COLD_START_NS)
    if not case.check(fields is not None, "no cal_fail within %d us" % (COLD_START_NS // 1000)):
        return
    dut = harness.dut
    case.check(fields["state"] == STATE_FAIL, "state %d after cal_fail" % fields["state"])
    await Timer(200, unit="ns")
    for name in ("vco_en", "cp_en", "div_release", "lock"):
        case.check(int(getattr(dut, name).value) == 0, "%s high after cal_fail" % name)
    case.check(not harness.rises_after("lock", 0), "lock rose in a failed calibration")


# cold start at each corner

async def cold_start_at(dut, corner):
    case = Case("cold_start_" + corner)
    parameters, source = corner_parameters(corner)
    case.notes.append("parameters: " + source)
    harness = await started(dut, parameters)
    took = await cold_start(case, harness, parameters)
    if took is not None:
        since = get_sim_time("ns")
        await Timer(2000, unit="ns")
        case.check(not harness.falls_after("lock", since), "lock fell within 2 us of rising")
        check_phase_error(case, harness, "2 us after lock")
        fields = await harness.status()
        case.check(fields["lock"] == 1 and fields["cal_fail"] == 0 and fields["state"] == STATE_TRACK,
                   "status after lock: %s" % fields)
        case.check(fields["band"] == int(dut.band.value), "status band %d, output band %d"
                   % (fields["band"], int(dut.band.value)))
    case.finish()


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def cold_start_tt(dut):
    await cold_start_at(dut, "tt")


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def cold_start_ss_hot(dut):
    await cold_start_at(dut, "ss_hot")


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def cold_start_ff_cold(dut):
    await cold_start_at(dut, "ff_cold")


# calibrations that can't succeed

async def bands_moved(dut, name, shift_hz):
    case = Case(name)
    parameters, source = corner_parameters("tt")
    case.notes.append("parameters: " + source)
    parameters = with_bands(parameters, [frequency + shift_hz for frequency in parameters.band_hz])
    harness = await started(dut, parameters)
    await expect_cal_fail(case, harness)
    case.finish()


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def bands_above_target(dut):
    # code 15 is still above 5.0 GHz
    parameters, _ = corner_parameters("tt")
    shift = target_hz(parameters) - parameters.band_hz[15] + 3 * BAND_STEP_HZ
    await bands_moved(dut, "bands_above_target", shift)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def bands_below_target(dut):
    # code 0 is still below 5.0 GHz
    parameters, _ = corner_parameters("tt")
    shift = target_hz(parameters) - parameters.band_hz[0] - 3 * BAND_STEP_HZ
    await bands_moved(dut, "bands_below_target", shift)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def oscillator_dead(dut):
    case = Case("oscillator_dead")
    parameters, source = corner_parameters("tt")
    case.notes.append("parameters: " + source)
    harness = await started(dut, parameters, oscillator_starts=False)
    await expect_cal_fail(case, harness)
    case.finish()


# crossing inside a trial count's ambiguity (19.5 MHz), nearer band on either side

async def crossing(dut, name, offset_hz):
    case = Case(name)
    parameters, source = corner_parameters("tt")
    case.notes.append("parameters: " + source)
    target = target_hz(parameters)
    parameters = with_bands(parameters, [target + (7 - code) * BAND_STEP_HZ + offset_hz
                                         for code in range(16)])
    harness = await started(dut, parameters)
    if await cold_start(case, harness, parameters) is not None:
        case.check(int(dut.band.value) == 7, "band %d, not the nearer band 7" % int(dut.band.value))
    case.finish()


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def crossing_below(dut):
    await crossing(dut, "crossing_below", -8e6)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def crossing_above(dut):
    await crossing(dut, "crossing_above", 8e6)


# standby and wake

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def standby_wake(dut):
    case = Case("standby_wake")
    parameters, source = corner_parameters("tt")
    case.notes.append("parameters: " + source)
    harness = await started(dut, parameters)
    if await cold_start(case, harness, parameters) is None:
        case.finish()
        return
    await Timer(1000, unit="ns")
    band = int(dut.band.value)

    await harness.write(CONTROL, ENABLE | STANDBY)
    await Timer(STATUS_DELAY_NS + 300, unit="ns")
    expected = {"hold": 1, "park": 1, "vco_en": 0, "cp_en": 0, "div_release": 0, "track_hold": 1,
                "cal": 0, "lock": 0}
    for name, level in expected.items():
        case.check(int(getattr(dut, name).value) == level, "%s not %d in standby" % (name, level))
    fields = await harness.status()
    case.check(fields["state"] == STATE_STANDBY, "state %d in standby" % fields["state"])
    await Timer(20_000, unit="ns")
    case.check(int(dut.band.value) == band, "band moved in standby")

    woken = await harness.write(CONTROL, ENABLE | WAKE)
    locked = await harness.wait_for("lock", 1, 5 * RELOCK_NS)
    if case.check(locked is not None, "no lock within 5 us of wake"):
        relock = locked - woken
        case.notes.append("relock %.0f ns after the wake write" % relock)
        case.check(relock < RELOCK_NS, "relock took %.0f ns" % relock)
        await Timer(5000, unit="ns")
        falls = harness.falls_after("lock", locked)
        case.check(not falls, "lock fell at %s ns after rising at %.0f ns" % (falls, locked))
        check_phase_error(case, harness, "5 us after the wake lock")
    case.check(int(dut.band.value) == band, "band changed over the wake")

    # wake order: release four clk_ref4 cycles after the oscillator, hold and park with it
    enabled = [time for time, level in harness.edges["vco_en"] if time > woken and level]
    released = [time for time, level in harness.edges["div_release"] if time > woken and level]
    if case.check(enabled and released, "no oscillator enable or release after wake"):
        delay = released[0] - enabled[0]
        case.check(abs(delay - 102.4) < 1, "release %.1f ns after the oscillator" % delay)
        for name in ("hold", "park"):
            falls = [time for time, level in harness.edges[name] if time > woken and not level]
            case.check(falls and abs(falls[0] - released[0]) < 1,
                       "%s fell at %s, release at %.1f ns" % (name, falls[:1], released[0]))
    case.finish()


# loss of lock

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def loss_of_lock(dut):
    case = Case("loss_of_lock")
    parameters, source = corner_parameters("tt")
    case.notes.append("parameters: " + source)
    harness = await started(dut, parameters)
    if await cold_start(case, harness, parameters) is None:
        case.finish()
        return
    await Timer(2000, unit="ns")

    jumped = get_sim_time("ns")
    harness.shift_reference(1e-9)
    fell = await harness.wait_for("lock", 0, 1000)
    if case.check(fell is not None, "lock still high 1 us after a 1 ns reference jump"):
        case.notes.append("lock fell %.0f ns after the jump" % (fell - jumped))
        await Timer(STATUS_DELAY_NS, unit="ns")
        fields = await harness.status()
        case.check(fields["lost"] == 1, "status does not report the loss")
        case.check(fields["state"] == STATE_TRACK, "state %d after the loss" % fields["state"])
        back = await harness.wait_for("lock", 1, 10_000)
        if case.check(back is not None, "no lock within 10 us of the loss"):
            case.notes.append("lock back %.2f us after the jump" % ((back - jumped) / 1000))
            await Timer(STATUS_DELAY_NS, unit="ns")
            fields = await harness.status()
            case.check(fields["lost"] == 1 and fields["lock"] == 1,
                       "status after relock: %s" % fields)
    case.finish()


# restart in the middle of a search

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def restart_during_search(dut):
    case = Case("restart_during_search")
    parameters, source = corner_parameters("tt")
    case.notes.append("parameters: " + source)
    harness = await started(dut, parameters)
    await harness.write(CONTROL, ENABLE)
    await Timer(8000, unit="ns")
    fields = await harness.status()
    case.check(fields["state"] == STATE_SEARCH, "state %d 8 us after enable" % fields["state"])
    await harness.write(CONTROL, 0)
    await Timer(STATUS_DELAY_NS, unit="ns")
    expected = {"vco_en": 0, "cp_en": 0, "div_release": 0, "cal": 1, "hold": 0, "park": 0}
    for name, level in expected.items():
        case.check(int(getattr(dut, name).value) == level, "%s not %d when disabled" % (name, level))
    await cold_start(case, harness, parameters)
    case.finish()


# register readback

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def register_readback(dut):
    case = Case("register_readback")
    parameters, source = corner_parameters("tt")
    case.notes.append("parameters: " + source)
    harness = await started(dut, parameters)
    band = nearest_band(parameters)

    async def expect(address, value, what):
        word, ready, error = await harness.read(address)
        case.check(word == value, "%s reads %#x, not %#x" % (what, word, value))
        case.check(ready == 1 and error == 0, "%s: pready %d pslverr %d" % (what, ready, error))

    await expect(CONTROL, 0, "control after reset")
    await expect(STATUS, 8 << 4, "status after reset")
    await expect(0x8, 0, "unmapped address")

    await harness.write(CONTROL, OVERRIDE | (0xA << 4))
    await expect(CONTROL, OVERRIDE | (0xA << 4), "control with override")

    control = ENABLE | OVERRIDE | (band << 4)
    written = await harness.write(CONTROL, control)
    await expect(CONTROL, control, "control with enable")
    locked = await harness.wait_for("lock", 1, COLD_START_NS)
    if case.check(locked is not None, "no lock on the override band"):
        case.notes.append("locked %.2f us after enable on override" % ((locked - written) / 1000))
        await Timer(STATUS_DELAY_NS, unit="ns")
        await expect(STATUS, STATE_TRACK | (band << 4) | (1 << 8), "status when locked")
        case.check(int(dut.band.value) == band, "band output %d, override %d"
                   % (int(dut.band.value), band))

    # standby is set by its own bit and cleared only by wake or disable
    await harness.write(CONTROL, control | STANDBY)
    await expect(CONTROL, control | STANDBY, "control in standby")
    await harness.write(CONTROL, control)
    await expect(CONTROL, control | STANDBY, "control after a write without wake")
    await harness.write(CONTROL, control | WAKE)
    await expect(CONTROL, control, "control after wake")
    await harness.write(CONTROL, 0)
    await Timer(STATUS_DELAY_NS, unit="ns")
    await expect(STATUS, band << 4, "status after disable")
    case.finish()
