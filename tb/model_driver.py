# ----------------------------------------------------------------------------
# model_driver.py    loop model coupled to the logic's ports
# ----------------------------------------------------------------------------

import dataclasses
import heapq
import math
import random

from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer
from cocotb.types import LogicArray

from gumlock import model

REF2_HIGH_PS  = 1600
FDIV_HIGH_PS  = 1600
RESET_CYCLES  = 8           # ref2 cycles with rst_n low at the start of a case
RESET_RATIO   = 2           # control register's ratio code after reset
WRITE_AFTER   = 4           # ref2 edges after the release before a write, past the reset synchroniser

# Driven edges trail the model's clock by this much, so that an fdiv edge
# moved early by jitter still falls after the step that computed it.
EDGE_DELAY_PS = 100

# The bang-bang pump's flops hand each side's decision on this long after the
# ref2 edge that follows its pulse: early_a after the falling edge, early_b
# after the next rising one, so both are settled at the rising edge that
# samples them.
DECISION_DELAY_PS = 200

CONTROL  = 0
STATUS   = 3
PFD_ONLY = 0x80             # control bit 7

OUTPUTS = ("bias_en", "tail_bypass", "band", "m", "pw", "steer_alt", "preset", "cp_en", "bb_en",
           "inj_en", "lock", "ref_lost", "search_fail", "monitor_flag", "monitor_stuck")
SIDES   = ("early_a", "early_b")


class CouplingError(AssertionError):
    """The RTL and the model disagree on a setting they share, or the
    coupling was asked for something it cannot drive."""


def scaled(fit, factor):
    """The fit with every band's frequencies multiplied by factor."""
    tunings = {band: model.Tuning(tuple(curve.vctrl), tuple(value * factor for value in curve.frequency))
               for band, curve in fit.tunings.items()}
    return dataclasses.replace(fit, tunings=tunings)


def _ps(seconds):
    return int(round(seconds * 1e12))


# ----------------------------------------------------------------------------
# Coupling
# ----------------------------------------------------------------------------

class ModelDriver:
    """Steps a model Loop once per injection instant around the RTL.

    Before each step the RTL's outputs are read and set the model's controls;
    the fdiv edges of the step and the model's ref2 edges are then driven on
    the RTL's inputs. Times kept here are in ps from the case's origin.

    The monitor's mode follows the fit unless given: a fit without the
    sampler and the bang-bang pump runs the PFD-only mode, which the driver
    writes after the release."""

    def __init__(self, dut, fit, jitter_ps=0, seed=1, monitor=None):
        self.dut = dut
        self.fit = fit
        self.mode = monitor
        self.monitor = None
        self.jitter_ps = jitter_ps
        self.random = random.Random(seed)
        self.step_ps = _ps(1 / fit.f_ref)
        if abs(self.step_ps * 1e-12 * fit.f_ref - 1) > 1e-9:
            raise CouplingError(f"injection period of {1 / fit.f_ref:g} s is not a whole number of ps")
        self.ratio_code = fit.ratio_m - 13
        self.alternate = fit.steering == "alternate"
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.probes = {}
        self.loop = None

    # ---- case set-up -------------------------------------------------------

    async def reset(self, fit=None):
        """A fresh model, rst_n low for a few ref2 cycles, then released."""
        if fit is not None:
            self.fit = fit
        self.monitor = self.fit.monitor if self.mode is None else bool(self.mode)
        if self.monitor and not self.fit.monitor:
            raise CouplingError("the monitor's mode needs a fit with sampler_theta and i_bb")
        self.loop = model.Loop(dataclasses.replace(self.fit))
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref2.value = 0
        dut.fdiv.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = STATUS
        dut.reg_wdata.value = 0
        for side in SIDES:
            getattr(dut, side).value = 0

        now = int(round(get_sim_time("ps")))
        self.origin_ps = (now // self.step_ps + 2) * self.step_ps
        self.now_ps = now - self.origin_ps
        await self._wait(0)

        self.step = 0
        self.events = []
        self.serial = 0
        self.transitions = []
        self.outputs = {}
        self.forced = {}
        self.writes = []
        self.writing = False
        self.reads = []
        self.reading = None
        self.read_values = []
        self.driven = dict.fromkeys(SIDES, 0)
        self.forced_decisions = {}
        self.sampled = []
        self.phases = []
        self.released = False
        self.rises_since_release = 0
        self.ref2_running = True
        self.ref2_index = 0
        self.ref2_rises_ps = []
        self.fdiv_rises_ps = []
        self.model_fdiv_s = []
        self.pending_fall = None
        self.cancelled = set()
        self.last_rise_ps = None
        self.lock_vctrl = None

        while _ps(self.loop.ref2_edge(self.ref2_index)) + EDGE_DELAY_PS < 0:
            self.ref2_index += 1
        self.release_ps = _ps(self.loop.ref2_edge(self.ref2_index + RESET_CYCLES)) + EDGE_DELAY_PS + REF2_HIGH_PS
        self._push(self.release_ps, "rst_n", 1)
        if self.ratio_code != RESET_RATIO or not self.monitor:
            self.write(CONTROL, self.ratio_code | (0 if self.monitor else PFD_ONLY))

    def probe(self, name, handle):
        """An inner signal sampled with the outputs."""
        self.probes[name] = handle

    def write(self, address, data):
        """A register write, made over the next ref2 rising edge."""
        self.writes.append((address, data))

    def read(self, address):
        """A register read, from one ref2 falling edge to the next; the value
        goes into read_values as (time in ps, address, value)."""
        self.reads.append(address)

    def force_decisions(self, **sides):
        """early_a or early_b held at a level against the model's decisions."""
        unknown = set(sides) - set(SIDES)
        if unknown:
            raise CouplingError(f"no decision input {', '.join(sorted(unknown))}")
        self.forced_decisions.update({side: int(bool(level)) for side, level in sides.items()})

    def force(self, **controls):
        """Model controls held against the RTL's outputs (a stuck loop)."""
        self.forced.update(controls)

    def pin_frequency(self, frequency):
        """Every band runs at this free-running frequency, whatever vctrl."""
        flat = model.Tuning((0.0, self.fit.vdd), (frequency, frequency))
        self.loop.fit.tunings = {band: flat for band in self.loop.fit.tunings}

    def stop_ref2(self):
        self.ref2_running = False

    def start_ref2(self):
        self.ref2_running = True
        time = self.step / self.fit.f_ref
        self.ref2_index = max(self.ref2_index, math.ceil((time - self.loop.ref2_edge(0)) * self.fit.f_ref / 2))

    # ---- stepping ----------------------------------------------------------

    def cycles(self, count):
        """Steps in count ref2 cycles."""
        return 2 * count

    async def run(self, steps, stop=None):
        """Up to steps injection instants; True as soon as stop(self) holds."""
        for _ in range(steps):
            await self._step()
            if stop is not None and stop(self):
                return True
        return False

    async def _step(self):
        await self._advance(self.step * self.step_ps)
        self._sample()
        self._control()

        end = (self.step + 1) / self.fit.f_ref
        edges = self.loop.advance_to(end)
        self.phases.append(self.loop.theta - round(self.loop.theta))
        self._decision(self.step)
        for edge in edges:
            self.model_fdiv_s.append(edge)
            jitter = self.random.randint(-self.jitter_ps, self.jitter_ps) if self.jitter_ps else 0
            self._fdiv_rise(_ps(edge) + EDGE_DELAY_PS + jitter)
        while self.ref2_running and self.loop.ref2_edge(self.ref2_index) < end:
            rise = _ps(self.loop.ref2_edge(self.ref2_index)) + EDGE_DELAY_PS
            self._push(rise, "ref2", 1)
            self._push(rise + REF2_HIGH_PS, "ref2", 0)
            self.ref2_index += 1
        self.step += 1

    def _sample(self):
        values = {}
        for name, handle in (self.handles | self.probes).items():
            value = handle.value
            try:
                values[name] = value.to_unsigned() if isinstance(value, LogicArray) else int(value)
            except ValueError as error:
                raise CouplingError(f"output {name} is unknown ({value})") from error
        if not self.writing and self.reading is None:
            try:
                values["state"] = self.dut.reg_rdata.value.to_unsigned() >> 4
            except ValueError as error:
                raise CouplingError("status register is unknown") from error
        else:
            values["state"] = self.outputs.get("state")
        for name, value in values.items():
            if self.outputs.get(name) != value:
                self.transitions.append((self.now_ps, name, value))
        if values["lock"] and not self.outputs.get("lock"):
            self.lock_vctrl = self.loop.vctrl
        self.outputs = values

        if self.rises_since_release >= WRITE_AFTER and not self.writes and not self.writing \
                and values["m"] != self.ratio_code:
            raise CouplingError(f"RTL ratio code {values['m']} against the model's ratio {self.fit.ratio_m}")
        if (values["cp_en"] or values["inj_en"]) and bool(values["steer_alt"]) != self.alternate:
            raise CouplingError(f"RTL steer_alt {values['steer_alt']} against the model's "
                                f"{self.fit.steering} steering")
        if values["bb_en"] and not self.fit.monitor:
            raise CouplingError("RTL bb_en high with a fit that holds no sampler or bang-bang pump")

    def _control(self):
        self.loop.band = self.outputs["band"]
        self.loop.preset = bool(self.outputs["preset"])
        self.loop.cp_en = bool(self.outputs["cp_en"])
        self.loop.bb_en = bool(self.outputs["bb_en"])
        self.loop.inj_en = bool(self.outputs["inj_en"])
        for name, value in self.forced.items():
            setattr(self.loop, name, value)

    def _decision(self, instant):
        """The decision of the instant just stepped, driven as the bang-bang
        pump's flops hand it on. The model holds a side's last decision
        while injection is off."""
        if self.fit.sampler_theta is None:
            return
        side = SIDES[instant % 2]
        level = int(getattr(self.loop, side))
        level = self.forced_decisions.get(side, level)
        if instant % 2 == 0:
            time = _ps(self.loop.ref2_edge(instant // 2)) + EDGE_DELAY_PS + REF2_HIGH_PS
        else:
            time = _ps(self.loop.ref2_edge((instant + 1) // 2)) + EDGE_DELAY_PS
        self._push(time + DECISION_DELAY_PS, side, level)

    # ---- events ------------------------------------------------------------

    def _push(self, time_ps, name, value):
        self.serial += 1
        heapq.heappush(self.events, (time_ps, self.serial, name, value))

    def _fdiv_rise(self, time_ps):
        # A fall still pending after the next rise moves to the middle of the
        # two rises, so that a ring faster than 625 MHz at fdiv keeps its edges.
        if self.pending_fall is not None and self.last_rise_ps + FDIV_HIGH_PS >= time_ps:
            fall = max((self.last_rise_ps + time_ps) // 2, self.now_ps + 1)
            if fall >= time_ps:
                raise CouplingError(f"fdiv rises {time_ps - self.last_rise_ps} ps apart, too close to drive")
            self.cancelled.add(self.pending_fall)
            self._push(fall, "fdiv_fall", None)
            self.pending_fall = self.serial
        self._push(time_ps, "fdiv", 1)
        self._push(time_ps + FDIV_HIGH_PS, "fdiv_fall", None)
        self.pending_fall = self.serial
        self.last_rise_ps = time_ps

    async def _wait(self, time_ps):
        """Simulation up to time_ps from the origin."""
        if time_ps < self.now_ps:
            raise CouplingError(f"event at {time_ps} ps lies before the present {self.now_ps} ps")
        if time_ps > self.now_ps:
            await Timer(time_ps - self.now_ps, unit="ps")
            self.now_ps = time_ps

    async def _advance(self, time_ps):
        while self.events and self.events[0][0] < time_ps:
            when, serial, name, value = heapq.heappop(self.events)
            await self._wait(when)
            self._apply(name, value, serial)
        await self._wait(time_ps)

    def _apply(self, name, value, serial):
        dut = self.dut
        if name == "fdiv":
            dut.fdiv.value = 1
            self.fdiv_rises_ps.append(self.now_ps)
        elif name == "fdiv_fall":
            if serial in self.cancelled:
                self.cancelled.discard(serial)
            else:
                dut.fdiv.value = 0
                if serial == self.pending_fall:
                    self.pending_fall = None
        elif name == "ref2":
            dut.ref2.value = value
            if value:
                self.ref2_rises_ps.append(self.now_ps)
                self.sampled.append((self.now_ps, self.driven["early_a"], self.driven["early_b"]))
                self.rises_since_release += self.released
            else:
                self._register_port()
        elif name in SIDES:
            getattr(dut, name).value = value
            self.driven[name] = value
        elif name == "rst_n":
            dut.rst_n.value = value
            self.released = True

    def _register_port(self):
        """At a ref2 falling edge: end the write or read in progress, or
        begin the next, writes first."""
        dut = self.dut
        if self.writing:
            dut.reg_write.value = 0
            dut.reg_address.value = STATUS
            dut.reg_wdata.value = 0
            self.writing = False
        elif self.reading is not None:
            try:
                value = dut.reg_rdata.value.to_unsigned()
            except ValueError as error:
                raise CouplingError(f"register {self.reading} is unknown") from error
            self.read_values.append((self.now_ps, self.reading, value))
            dut.reg_address.value = STATUS
            self.reading = None
        elif self.writes and self.rises_since_release >= WRITE_AFTER:
            address, data = self.writes.pop(0)
            dut.reg_address.value = address
            dut.reg_wdata.value = data
            dut.reg_write.value = 1
            self.writing = True
        elif self.reads and self.rises_since_release >= WRITE_AFTER:
            self.reading = self.reads.pop(0)
            dut.reg_address.value = self.reading
