# ----------------------------------------------------------------------------
# test_logic.py    logic bench cases around the loop model
# ----------------------------------------------------------------------------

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

CLEAR_FLAG    = 0x08            # status bit 3, write 1 to clear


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


async def to_lock(driver, fit=None):
    """Reset, then run until lock; the lock time in us from the release, or None."""
    await driver.reset(fit)
    if not await driver.run(driver.cycles(LOCK_LIMIT), stop=lambda d: d.outputs["lock"]):
        return None
    return (bench.rises(driver.transitions, "lock")[0] - driver.release_ps) / bench.PS_PER_US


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
    driver.force(cp_en=False, inj_en=False)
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
        driver = record.watch(ModelDriver(dut, fit, jitter_ps=JITTER_PS, seed=SEED))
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
        record.check(flags == 0, f"{flags} monitor flags in lock")
        record.check(drops == 0, f"lock dropped {drops} times")
        bypass_rule(record, driver)
        record["summary"] = f"lock {lock_us:.2f} us, then {us(QUIET_CYCLES):.0f} us: {flags} flags, {drops} lock drops"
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

        driver.stop_ref2()

        def quiet_fdiv(d):
            return bench.count_between(d.fdiv_rises_ps, d.ref2_rises_ps[-1], d.now_ps)

        counted = await driver.run(STOP_STEPS, stop=lambda d: quiet_fdiv(d) >= STOP_FDIV)
        if not record.check(counted, f"fewer than {STOP_FDIV} fdiv cycles in {STOP_STEPS} steps"):
            return
        outputs = driver.outputs
        record.check(outputs["ref_lost"] == 1, f"ref_lost low {STOP_FDIV} fdiv cycles after ref2 stopped")
        for name in ("lock", "cp_en", "inj_en"):
            record.check(outputs[name] == 0, f"{name} high {STOP_FDIV} fdiv cycles after ref2 stopped")
        lost = [time for time in bench.rises(driver.transitions, "ref_lost") if time > driver.ref2_rises_ps[-1]]
        after = bench.count_between(driver.fdiv_rises_ps, driver.ref2_rises_ps[-1], lost[0]) if lost else None

        driver.start_ref2()
        await driver.run(driver.cycles(RESUME_CYCLES))
        cleared = driver.outputs["ref_lost"] == 0
        record.check(cleared, f"ref_lost still high {RESUME_CYCLES} ref2 cycles after ref2 returned")
        record["summary"] = (f"ref_lost after {after} fdiv cycles, " if after is not None else "ref_lost never rose, ") \
            + ("cleared" if cleared else "still high") + f" {RESUME_CYCLES} ref2 cycles after ref2 returned"
    await run_case(dut, "reference_stops", body)
