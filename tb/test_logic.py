# ----------------------------------------------------------------------------
# test_logic.py    logic bench cases around the loop model
# ----------------------------------------------------------------------------

import dataclasses
import json
import os

import cocotb

from gumlock import logic_bench as bench
from gumlock import model
from model_driver import STATUS, ModelDriver, scaled

SEED = 1

# limits, ref2 cycles
LOCK_LIMIT    = 4000            # release to lock, 12.8 us
LOCK_BUDGET   = 2500            # 8 us
SEARCH_LIMIT  = 1200            # search_fail is due after about 680
HOLD_CYCLES   = 1000            # watched after search_fail
ARM_CYCLES    = 4 * 1024 + 64   # four in-lock sub-windows fill the monitor
QUIET_CYCLES  = 31250           # 100 us
FLAG_BUDGET   = 9375            # 30 us
FLAG_LIMIT    = 12500           # 40 us
STOP_LEAD     = 64              # in lock before ref2 stops
STOP_FDIV     = 12              # fdiv cycles after the last ref2 edge
STOP_STEPS    = 64              # steps allowed for those fdiv cycles
RESUME_CYCLES = 64
RELOCK_HOLD   = 256             # watched after the relock
HANDED_HOLD   = 512             # in lock after the hand-over, two windows
LOSS_LIMIT    = 2048            # a loss of lock is due within two windows
STUCK_DUE     = 4 * 256         # four windows after the hand-over
STUCK_SLACK   = 8               # the windows start after the decisions' flops
SIDE_WINDOWS  = 4

# fdiv edges
JITTER_PS     = 20              # uniform, on every edge driven in lock_aligned_edges
ALIGN_PS      = 20              # fdiv against ref2 before the jitter
ALIGN_EDGES   = 128             # fdiv edges before lock that are held to it

# ring scalings and frequency errors
TOO_SLOW      = 0.58            # band 0 counts about 58.5 at vmid
TOO_FAST      = 2.2             # band 15 counts about 70 at vmid
NEAR_SCALES   = (1.0, 0.96)     # b + 1 nearer the target, then b
SMALL_ERROR   = 0.001
LARGE_ERROR   = 0.005

# injection-phase-error monitor
FREQUENCY_JUMP = 0.02           # of r f_ref, beyond what the bang-bang pump follows in a window
DEAD_BAND_PS   = 20             # side offset that leaves both thresholds beyond the locked phase
PULL_TOLERANCE = 0.01           # ring cycles, mean phase against the sampler's threshold
SHARE_LOW      = 0.25
SHARE_HIGH     = 0.75

CLEAR_FLAG    = 0x08            # status bit 3, write 1 to clear
RESULT        = 4
SIDE_A        = 6
SIDE_B        = 7
STUCK_BIT     = 0x10            # result bit 4


def us(cycles):
    return cycles * bench.REF2_CYCLE_US


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

class Record:
    """A case's verdict, its printed lines and the raw data the command reads."""

    def __init__(self, name):
        self.data = {"case": name, "passed": False, "summary": "", "lines": [], "misses": [], "error": None}
        self.driver = None

    def watch(self, driver):
        """The driver whose transitions go into the record."""
        self.driver = driver
        return driver

    def check(self, condition, text):
        if not condition:
            self.data["misses"].append(text)
        return bool(condition)

    def line(self, text):
        self.data["lines"].append(text)

    def __setitem__(self, key, value):
        self.data[key] = value

    def write(self):
        path = os.environ.get(bench.RECORDS_ENV)
        if not path:
            raise RuntimeError(f"{bench.RECORDS_ENV} is not set")
        with open(path, "a") as handle:
            handle.write(json.dumps(self.data) + "\n")


async def run_case(dut, name, body):
    record = Record(name)
    try:
        await body(dut, record)
    except Exception as error:
        record["error"] = f"{type(error).__name__}: {error}"
        raise
    finally:
        record["passed"] = not record.data["misses"] and record.data["error"] is None
        if record.driver is not None and record.driver.loop is not None:
            record["transitions"] = record.driver.transitions
        record.write()
    assert not record.data["misses"], "; ".join(record.data["misses"])


def load_fit():
    path = os.environ.get(bench.FIT_ENV)
    if not path:
        raise RuntimeError(f"{bench.FIT_ENV} is not set")
    return model.Fit.from_json(path)


# ----------------------------------------------------------------------------
# Steps shared by the cases
# ----------------------------------------------------------------------------

def no_lock(record, driver, label=""):
    """The miss of a run that never locked, with the watchdog's part in it."""
    lost = len(bench.rises(driver.transitions, "ref_lost"))
    text = f"{label}no lock within {LOCK_LIMIT} ref2 cycles, ref_lost rose {lost} times"
    record.check(False, text)
    record["summary"] = text


def bypass_rule(record, driver):
    """tail_bypass high through the bias step and low in reset and every
    other state, over the samples of the run so far."""
    bypass = bench.bypass_check(driver.transitions)
    if bypass.faults:
        first = (bypass.faults[0] - driver.release_ps) / bench.PS_PER_US
        record.check(False, f"tail_bypass off its rule {first:+.3f} us from the release, "
                            f"at {len(bypass.faults)} sampled changes in all")
    return bypass


async def to_lock(driver, fit=None, setup=None):
    """Reset, then run until lock; the lock time in us from the release, or
    None. setup(driver) runs between the reset and the run."""
    await driver.reset(fit)
    if setup is not None:
        setup(driver)
    if not await driver.run(driver.cycles(LOCK_LIMIT), stop=lambda d: d.outputs["lock"]):
        return None
    return (bench.rises(driver.transitions, "lock")[0] - driver.release_ps) / bench.PS_PER_US


async def read_registers(driver, *addresses):
    """The registers' values, read one after the other through the port."""
    done = len(driver.read_values) + len(addresses)
    for address in addresses:
        driver.read(address)
    if not await driver.run(driver.cycles(4 * len(addresses) + 4), stop=lambda d: len(d.read_values) >= done):
        raise AssertionError(f"reads of {addresses} did not finish")
    return [value for _, _, value in driver.read_values[-len(addresses):]]


def cycles_between(start_ps, end_ps):
    return (end_ps - start_ps) / (bench.REF2_CYCLE_US * bench.PS_PER_US)


async def perturbed(driver, record, label, error, relock=False):
    """Lock with the monitor armed, then a stuck loop at (1 + error) r f_ref;
    with relock, the run goes on until lock returns and the flag must stay."""
    lock_us = await to_lock(driver)
    if lock_us is None:
        return no_lock(record, driver, f"{label}: ")
    stopped = await driver.run(driver.cycles(ARM_CYCLES),
                               stop=lambda d: not d.outputs["lock"] or d.outputs["monitor_flag"])
    if not record.check(not stopped, f"{label}: lock lost or flag raised before the frequency moved"):
        return None

    start = driver.now_ps
    driver.force(cp_en=False, bb_en=False, inj_en=False)
    driver.pin_frequency((1 + error) * driver.fit.f_o)
    await driver.run(driver.cycles(FLAG_LIMIT), stop=lambda d: d.outputs["monitor_flag"])
    run = {"perturbed_ps": start, "flag_rises_ps": bench.rises(driver.transitions, "monitor_flag")}
    try:
        delay = bench.flag_delay_us(run["perturbed_ps"], run["flag_rises_ps"])
    except bench.LogicBenchError:
        record.check(False, f"{label}: no flag within {us(FLAG_LIMIT):.0f} us")
        return run
    record.check(delay <= us(FLAG_BUDGET), f"{label}: flag after {delay:.2f} us, over {us(FLAG_BUDGET):.0f} us")
    text = f"{label}: lock {lock_us:.2f} us, flag {delay:.2f} us after the move"

    if not relock:
        text += f", {bench.falls_after(driver.transitions, 'lock', start)} lock drops"
    else:
        flagged = driver.now_ps
        back = await driver.run(driver.cycles(LOCK_LIMIT), stop=lambda d: d.outputs["lock"])
        await driver.run(driver.cycles(RELOCK_HOLD))
        drops = bench.falls_after(driver.transitions, "lock", start)
        if back:
            relocked = (bench.rises(driver.transitions, "lock")[-1] - flagged) / bench.PS_PER_US
            text += f", {drops} lock drops, relock {relocked:.2f} us after the flag"
        else:
            text += f", {drops} lock drops, no relock within {us(LOCK_LIMIT):.1f} us"
        record.check(driver.outputs["monitor_flag"] == 1, f"{label}: flag cleared after the lock dropped")
        text += ", flag held" if driver.outputs["monitor_flag"] else ", flag cleared"
    record.line(text)
    return run


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@cocotb.test()
async def lock_aligned_edges(dut):
    async def body(dut, record):
        fit = load_fit()
        driver = record.watch(ModelDriver(dut, fit, jitter_ps=JITTER_PS, seed=SEED, monitor=False))
        lock_us = await to_lock(driver)
        if lock_us is None:
            return no_lock(record, driver)
        offsets = bench.edge_offsets_ps(driver.model_fdiv_s[-ALIGN_EDGES:], driver.loop.ref2_edge(0), 2 / fit.f_ref)
        worst = max(abs(offset) for offset in offsets)
        record.check(worst <= ALIGN_PS, f"fdiv {worst:.1f} ps from ref2 before lock, over {ALIGN_PS} ps")
        record.check(lock_us <= us(LOCK_BUDGET), f"lock after {lock_us:.2f} us, over {us(LOCK_BUDGET):.0f} us")
        record["summary"] = (f"lock {lock_us:.2f} us, fdiv within {worst:.1f} ps of ref2 "
                             f"and jittered by up to {JITTER_PS} ps")
    await run_case(dut, "lock_aligned_edges", body)


@cocotb.test()
async def cold_start_steps(dut):
    async def body(dut, record):
        fit = load_fit()
        driver = record.watch(ModelDriver(dut, fit, seed=SEED))
        driver.probe("search_step", dut.u_band_search.step)
        lock_us = await to_lock(driver)
        record["lock_limit_cycles"] = LOCK_LIMIT
        record["lock_reached"] = lock_us is not None
        if lock_us is None:
            return no_lock(record, driver)
        marks = bench.cold_start_marks(driver.transitions, driver.release_ps)
        record["marks"] = marks
        record["band"] = int(driver.outputs["band"])     # the band the search kept, at lock
        result = bench.cold_start_steps(marks)
        for name, time, budget in result.steps:
            record.line(f"{name:<26} {time:6.2f} us   budget {budget:5.2f} us")
        bypass = bypass_rule(record, driver)
        if bypass.high_us is not None:
            record.line(f"{'tail_bypass high':<26} {bypass.high_us:6.2f} us")
        record.check(result.total_us <= us(LOCK_BUDGET),
                     f"{bench.TOTAL_CHECK}: {result.total_us:.2f} us")
        record["summary"] = f"{result.total_us:.2f} us to lock, budget {bench.cold_start_budget_us():.2f} us"
    await run_case(dut, "cold_start_steps", body)


async def search_fails(dut, record, factor, end_band):
    fit = load_fit()
    ring = scaled(fit, factor)
    count = 64 * ring.tunings[end_band](fit.vmid) / fit.f_o
    driver = record.watch(ModelDriver(dut, ring, seed=SEED))
    await driver.reset()
    seen = await driver.run(driver.cycles(SEARCH_LIMIT), stop=lambda d: d.outputs["search_fail"])
    await driver.run(driver.cycles(HOLD_CYCLES))

    transitions = driver.transitions
    record.check(seen, f"no search_fail within {SEARCH_LIMIT} ref2 cycles")
    record.check(not bench.rises(transitions, "cp_en"), "cp_en rose")
    record.check(not bench.rises(transitions, "inj_en"), "inj_en rose")
    record.check(not bench.falls_after(transitions, "preset", 0), "preset fell")
    when = (bench.rises(transitions, "search_fail")[0] - driver.release_ps) / bench.PS_PER_US if seen else None
    lost = len(bench.rises(transitions, "ref_lost"))
    record["summary"] = (f"band {end_band} counts {count:.1f} at vmid, "
                         + (f"search_fail at {when:.2f} us" if seen else "no search_fail")
                         + f", ref_lost rose {lost} times")


@cocotb.test()
async def search_too_slow(dut):
    await run_case(dut, "search_too_slow", lambda dut, record: search_fails(dut, record, TOO_SLOW, 0))


@cocotb.test()
async def search_too_fast(dut):
    await run_case(dut, "search_too_fast", lambda dut, record: search_fails(dut, record, TOO_FAST, 15))


@cocotb.test()
async def search_nearest_band(dut):
    async def body(dut, record):
        fit = load_fit()
        chosen_bands = []
        for factor in NEAR_SCALES:
            ring = scaled(fit, factor)
            frequencies = {band: ring.tunings[band](fit.vmid) for band in ring.tunings}
            nearest = bench.nearest_band(frequencies, fit.f_o)
            driver = record.watch(ModelDriver(dut, ring, seed=SEED))
            lock_us = await to_lock(driver)
            label = f"curves x{factor:g}"
            if lock_us is None:
                no_lock(record, driver, f"{label}: ")
                continue
            chosen = driver.outputs["band"]
            chosen_bands.append(chosen)
            half = bench.half_band_step_v(frequencies, ring.tunings[chosen].gain(fit.vmid), chosen)
            offset = driver.lock_vctrl - fit.vmid
            record.check(chosen == nearest, f"{label}: band {chosen} chosen, {nearest} nearest")
            record.check(abs(offset) <= half, f"{label}: vctrl {1e3 * offset:+.1f} mV from vmid at lock, "
                                              f"half a band step is {1e3 * half:.1f} mV")
            record.line(f"{label}: band {chosen} chosen, {nearest} nearest, vctrl {1e3 * offset:+.1f} mV "
                        f"from vmid at lock against {1e3 * half:.1f} mV, lock {lock_us:.2f} us")
        record["summary"] = f"bands {', '.join(str(band) for band in chosen_bands)}"
    await run_case(dut, "search_nearest_band", body)


@cocotb.test()
async def monitor_quiet_100us(dut):
    async def body(dut, record):
        fit = load_fit()
        driver = record.watch(ModelDriver(dut, fit, seed=SEED))
        lock_us = await to_lock(driver)
        if lock_us is None:
            return no_lock(record, driver)
        start = driver.now_ps

        # A flag is cleared at once, so that every further one counts
        def clear(d):
            if d.outputs["monitor_flag"] and not d.writes and not d.writing:
                d.write(STATUS, CLEAR_FLAG)
            return False

        await driver.run(driver.cycles(QUIET_CYCLES), stop=clear)
        flags = bench.flags_in_lock(driver.transitions)
        drops = bench.falls_after(driver.transitions, "lock", start)
        stuck = len(bench.rises(driver.transitions, "monitor_stuck"))
        record.check(flags == 0, f"{flags} monitor flags in lock")
        record.check(drops == 0, f"lock dropped {drops} times")
        record.check(stuck == 0, f"monitor_stuck rose {stuck} times")
        bypass_rule(record, driver)
        record["summary"] = (f"lock {lock_us:.2f} us, then {us(QUIET_CYCLES):.0f} us: {flags} flags, "
                             f"{drops} lock drops, monitor_stuck rose {stuck} times")
    await run_case(dut, "monitor_quiet_100us", body)


@cocotb.test()
async def monitor_flag_0p1pct(dut):
    async def body(dut, record):
        fit = load_fit()
        runs = {}
        for label, sign in (("fast", 1), ("slow", -1)):
            run = await perturbed(record.watch(ModelDriver(dut, fit, seed=SEED)), record, label, sign * SMALL_ERROR)
            if run is not None:
                runs[label] = run
        record["runs"] = runs
        try:
            label, delay = bench.monitor_flag_us(record.data)
            record["summary"] = f"worst flag delay {delay:.2f} us ({label})"
        except bench.LogicBenchError as error:
            record["summary"] = f"no figure: {error}"
    await run_case(dut, "monitor_flag_0p1pct", body)


async def large_error(dut, record, label, error):
    fit = load_fit()
    run = await perturbed(record.watch(ModelDriver(dut, fit, seed=SEED)), record, label, error, relock=True)
    record["runs"] = {label: run} if run is not None else {}
    record["summary"] = record.data["lines"].pop() if record.data["lines"] else "no flag delay"


@cocotb.test()
async def monitor_0p5pct_fast(dut):
    await run_case(dut, "monitor_0p5pct_fast", lambda dut, record: large_error(dut, record, "fast", LARGE_ERROR))


@cocotb.test()
async def monitor_0p5pct_slow(dut):
    await run_case(dut, "monitor_0p5pct_slow", lambda dut, record: large_error(dut, record, "slow", -LARGE_ERROR))


@cocotb.test()
async def reference_stops(dut):
    async def body(dut, record):
        fit = load_fit()
        driver = record.watch(ModelDriver(dut, fit, seed=SEED))
        lock_us = await to_lock(driver)
        if lock_us is None:
            return no_lock(record, driver)
        stopped = await driver.run(driver.cycles(STOP_LEAD), stop=lambda d: not d.outputs["lock"])
        if not record.check(not stopped, "lock dropped before ref2 stopped"):
            return
        pumped = driver.outputs["bb_en"] == 1
        record.check(pumped, "bb_en low in lock before ref2 stopped")

        driver.stop_ref2()

        def quiet_fdiv(d):
            return bench.count_between(d.fdiv_rises_ps, d.ref2_rises_ps[-1], d.now_ps)

        counted = await driver.run(STOP_STEPS, stop=lambda d: quiet_fdiv(d) >= STOP_FDIV)
        if not record.check(counted, f"fewer than {STOP_FDIV} fdiv cycles in {STOP_STEPS} steps"):
            return
        outputs = driver.outputs
        record.check(outputs["ref_lost"] == 1, f"ref_lost low {STOP_FDIV} fdiv cycles after ref2 stopped")
        for name in ("lock", "cp_en", "bb_en", "inj_en"):
            record.check(outputs[name] == 0, f"{name} high {STOP_FDIV} fdiv cycles after ref2 stopped")
        lost = [time for time in bench.rises(driver.transitions, "ref_lost") if time > driver.ref2_rises_ps[-1]]
        after = bench.count_between(driver.fdiv_rises_ps, driver.ref2_rises_ps[-1], lost[0]) if lost else None

        driver.start_ref2()
        await driver.run(driver.cycles(RESUME_CYCLES))
        cleared = driver.outputs["ref_lost"] == 0
        record.check(cleared, f"ref_lost still high {RESUME_CYCLES} ref2 cycles after ref2 returned")
        record["summary"] = f"bb_en {'high' if pumped else 'low'} in lock, " \
            + (f"ref_lost after {after} fdiv cycles, " if after is not None else "ref_lost never rose, ") \
            + ("cleared" if cleared else "still high") + f" {RESUME_CYCLES} ref2 cycles after ref2 returned"
    await run_case(dut, "reference_stops", body)


# ----------------------------------------------------------------------------
# Injection-phase-error monitor
# ----------------------------------------------------------------------------

def hand_over_checks(record, driver, label=""):
    """At the first injection enable cp_en falls and bb_en rises on the same
    sample, and the PFD closed the loop before it; the instant of the hand-over."""
    transitions = driver.transitions
    injected = bench.rises(transitions, "inj_en")
    if not record.check(injected, f"{label}inj_en never rose"):
        return None
    handed = injected[0]
    closed = bench.rises(transitions, "cp_en")
    record.check(closed and closed[0] < handed, f"{label}cp_en did not close the loop before injection")
    record.check(handed in bench.falls(transitions, "cp_en"), f"{label}cp_en did not fall with inj_en")
    record.check(handed in bench.rises(transitions, "bb_en"), f"{label}bb_en did not rise with inj_en")
    return handed


@cocotb.test()
async def monitor_hand_over(dut):
    async def body(dut, record):
        fit = load_fit()
        driver = record.watch(ModelDriver(dut, fit, seed=SEED))
        lock_us = await to_lock(driver)
        if lock_us is None:
            return no_lock(record, driver)
        handed = hand_over_checks(record, driver)
        if handed is None:
            return
        await driver.run(driver.cycles(HANDED_HOLD))
        side_a, side_b, result = await read_registers(driver, SIDE_A, SIDE_B, RESULT)

        transitions = driver.transitions
        record.check(not bench.falls_after(transitions, "bb_en", handed), "bb_en fell in lock")
        record.check(not [time for time in bench.rises(transitions, "cp_en") if time > handed], "cp_en rose in lock")
        record.check(not bench.falls_after(transitions, "lock", handed), "lock dropped")

        # The model's phase, from the instant of the hand-over on
        first = handed // driver.step_ps
        reached = bench.first_at_or_below(driver.phases, fit.sampler_theta, first)
        lock_ps = bench.rises(transitions, "lock")[0]
        pull_us = None if reached is None else (reached - first) * driver.step_ps / bench.PS_PER_US
        record.check(reached is not None and reached * driver.step_ps < lock_ps,
                     "the model's phase did not reach the sampler's threshold before lock")
        tail = driver.phases[-driver.cycles(HANDED_HOLD):]
        mean = sum(tail) / len(tail)
        record.check(abs(mean - fit.sampler_theta) <= PULL_TOLERANCE,
                     f"mean phase {mean:+.4f} cycles against the threshold {fit.sampler_theta:+.4f}")
        record.check(0 < side_a < bench.COUNT_READ_MAX and 0 < side_b < bench.COUNT_READ_MAX,
                     f"side counts {side_a} and {side_b} are not mixed")
        record.check(not result & STUCK_BIT, "monitor_stuck set in lock")
        pull = "never" if pull_us is None else f"{pull_us:.2f} us after the hand-over"
        record.line(f"monitor: lock {lock_us:.2f} us, threshold reached {pull}, mean phase {mean:+.4f} "
                    f"cycles against {fit.sampler_theta:+.4f}, side counts {side_a} and {side_b}")

        # PFD-only mode: the PFD keeps the loop with injection on
        pfd = record.watch(ModelDriver(dut, fit, seed=SEED, monitor=False))
        pfd_us = await to_lock(pfd)
        if pfd_us is None:
            return no_lock(record, pfd, "PFD only: ")
        await pfd.run(pfd.cycles(HANDED_HOLD))
        transitions = pfd.transitions
        record.check(not bench.rises(transitions, "bb_en"), "PFD only: bb_en rose")
        record.check(not bench.falls_after(transitions, "cp_en", bench.rises(transitions, "cp_en")[0]),
                     "PFD only: cp_en fell")
        record.check(pfd.outputs["inj_en"] == 1 and pfd.outputs["lock"] == 1, "PFD only: injection or lock lost")
        record.line(f"PFD only: lock {pfd_us:.2f} us with cp_en held and bb_en low")
        record["summary"] = f"hand-over at injection, threshold reached {pull}, lock {lock_us:.2f} us"
    await run_case(dut, "monitor_hand_over", body)


@cocotb.test()
async def monitor_relock(dut):
    async def body(dut, record):
        fit = load_fit()
        driver = record.watch(ModelDriver(dut, fit, seed=SEED))
        lock_us = await to_lock(driver)
        if lock_us is None:
            return no_lock(record, driver)
        await driver.run(driver.cycles(RELOCK_HOLD))
        if not record.check(driver.outputs["lock"] and driver.outputs["bb_en"] and not driver.outputs["cp_en"],
                            "not locked on the bang-bang pump before the jump"):
            return

        start = driver.now_ps
        driver.loop.frequency_offset = FREQUENCY_JUMP * fit.f_o
        lost = await driver.run(driver.cycles(LOSS_LIMIT), stop=lambda d: not d.outputs["lock"])
        if not record.check(lost, f"lock held {LOSS_LIMIT} ref2 cycles after a {100 * FREQUENCY_JUMP:g} % jump"):
            return
        back = await driver.run(driver.cycles(LOCK_LIMIT), stop=lambda d: d.outputs["lock"])
        if back:
            await driver.run(driver.cycles(RELOCK_HOLD))

        transitions = driver.transitions
        loss = [time for time in bench.falls(transitions, "lock") if time >= start][0]
        released = [time for time in bench.falls(transitions, "bb_en") if time >= start]
        closed = [time for time in bench.rises(transitions, "cp_en") if time >= start]
        handed = [time for time in bench.rises(transitions, "bb_en") if time >= start]
        record.check(released and released[0] == loss, "bb_en did not fall with lock")
        record.check(closed and closed[0] > loss, "the PFD did not take the loop again")
        record.check(handed and closed and handed[0] > closed[0], "no second hand-over after the PFD closed")
        record.check(back, f"no relock within {LOCK_LIMIT} ref2 cycles")
        record.check(driver.outputs["bb_en"] == 1 and driver.outputs["cp_en"] == 0,
                     "the bang-bang pump does not hold the loop after the relock")
        if released and closed and handed and back:
            relock = [time for time in bench.rises(transitions, "lock") if time > loss][0]
            record["summary"] = (f"lock lost {(loss - start) / bench.PS_PER_US:.2f} us after a "
                                 f"{100 * FREQUENCY_JUMP:g} % jump, PFD {(closed[0] - loss) / bench.PS_PER_US:.2f} us "
                                 f"later, hand-over {(handed[0] - loss) / bench.PS_PER_US:.2f} us and lock "
                                 f"{(relock - loss) / bench.PS_PER_US:.2f} us after the loss")
        else:
            record["summary"] = "no complete relock"
    await run_case(dut, "monitor_relock", body)


async def stuck_run(dut, record, label, fit, expected, setup=None):
    """Lock, then the monitor's verdict against the hand-over: set after four
    one-sided windows, with lock held and the side counts as expected."""
    driver = record.watch(ModelDriver(dut, fit, seed=SEED))
    lock_us = await to_lock(driver, setup=setup)
    if lock_us is None:
        return no_lock(record, driver, f"{label}: ")
    handed = hand_over_checks(record, driver, f"{label}: ")
    if handed is None:
        return
    limit = STUCK_DUE + STUCK_SLACK - cycles_between(handed, driver.now_ps) + 4
    await driver.run(driver.cycles(max(int(limit), 1)), stop=lambda d: d.outputs["monitor_stuck"])
    side_a, side_b, result = await read_registers(driver, SIDE_A, SIDE_B, RESULT)

    rose = bench.rises(driver.transitions, "monitor_stuck")
    if not record.check(rose, f"{label}: monitor_stuck low {STUCK_DUE + STUCK_SLACK} cycles after the hand-over"):
        return
    after = cycles_between(handed, rose[0])
    record.check(STUCK_DUE <= after <= STUCK_DUE + STUCK_SLACK,
                 f"{label}: monitor_stuck {after:.0f} cycles after the hand-over, "
                 f"due from {STUCK_DUE} to {STUCK_DUE + STUCK_SLACK}")
    record.check(result & STUCK_BIT, f"{label}: result bit 4 low with monitor_stuck high")
    record.check((side_a, side_b) == expected, f"{label}: side counts {side_a} and {side_b}, {expected} expected")
    record.check(not bench.falls_after(driver.transitions, "lock", handed), f"{label}: lock dropped")
    record.line(f"{label}: lock {lock_us:.2f} us, monitor_stuck {after:.0f} cycles after the hand-over, "
                f"side counts {side_a} and {side_b}")


@cocotb.test()
async def monitor_cannot_settle(dut):
    async def body(dut, record):
        fit = load_fit()

        # Thresholds of the two sides on either side of the PFD's phase
        dead_band = dataclasses.replace(fit, sampler_offset=DEAD_BAND_PS * 1e-12)
        await stuck_run(dut, record, f"offset {DEAD_BAND_PS} ps", dead_band, (0, bench.COUNT_READ_MAX))

        # Decisions held early at the logic's inputs
        await stuck_run(dut, record, "all early", fit, (bench.COUNT_READ_MAX, bench.COUNT_READ_MAX),
                        setup=lambda d: d.force_decisions(early_a=1, early_b=1))
        record["summary"] = "; ".join(record.data["lines"]) or "no verdict"
        record.data["lines"] = []
    await run_case(dut, "monitor_cannot_settle", body)


@cocotb.test()
async def monitor_side_counts(dut):
    async def body(dut, record):
        fit = load_fit()
        driver = record.watch(ModelDriver(dut, fit, seed=SEED))
        driver.probe("window_cycle", dut.u_inj_monitor.cycle)
        lock_us = await to_lock(driver)
        if lock_us is None:
            return no_lock(record, driver)
        for _ in range(SIDE_WINDOWS):
            await driver.run(driver.cycles(bench.WINDOW))
            await read_registers(driver, SIDE_A, SIDE_B)

        rises = [time for time, _, _ in driver.sampled]
        ends = bench.window_end_rises(driver.transitions, "window_cycle", rises)
        low, high = SHARE_LOW * bench.WINDOW, SHARE_HIGH * bench.WINDOW
        shown = []
        for time, address, value in driver.read_values:
            side = "a" if address == SIDE_A else "b"
            held = [end for end in ends if rises[end] < time]
            if not record.check(held, f"side {side} read before the first window ended"):
                continue
            model_count = bench.side_counts(driver.sampled, held[-1])[0 if side == "a" else 1]
            record.check(low <= value <= high, f"side {side} reads {value}, outside {low:.0f} to {high:.0f}")
            record.check(value == bench.count_reading(model_count),
                         f"side {side} reads {value}, the model's decisions count {model_count}")
            shown.append(f"{side} {value}/{model_count}")
        record.check(len(shown) == 2 * SIDE_WINDOWS, f"{len(shown)} of {2 * SIDE_WINDOWS} counts read")
        record["summary"] = f"lock {lock_us:.2f} us, read/model: {', '.join(shown)}"
    await run_case(dut, "monitor_side_counts", body)
