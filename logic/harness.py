"""Controller closed around a sampled loop: one await per housekeeping cycle, the loop run per reference period."""

import json
import math
import os
import random
from collections import deque

from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge

HK_PERIOD = 20e-9
CLAMP = 8
CODES = [f"code{k}" for k in range(1, 9)]
OUTPUTS = ["band", "preset", "pfd_en", *CODES, "gate", "lock", "lor", "cal_fail"]
EVENTS = ["band", "preset", "pfd_en", "gate", "lock", "lor", "cal_fail"]
# rst_n resets the first group at once and the second on the second housekeeping edge after it
AT_ONCE = ["pfd_en", "gate", "lock", "lor", "cal_fail"]
SEQUENCED = ["band", "preset", *CODES]
RESET_VALUES = {"band": 1, "preset": 1, "pfd_en": 0, "gate": 0, "lock": 0, "lor": 0, "cal_fail": 0}
SETTLE_CYCLES = 2
SETTLE_TOLERANCE = 0.01
SETTLE_PERIODS = 100

_clock = None


def gray(value):
    return value ^ (value >> 1)


RESET_VALUES |= {name: gray(16) for name in CODES}


def binary(code):
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


def now():
    return get_sim_time("ps") * 1e-12


def start_clock(dut):
    """Start hk_clk once per cocotb test; a finished test takes its clock task with it."""
    global _clock
    if _clock is None or _clock.done():
        _clock = Clock(dut.hk_clk, 20, unit="ns").start()
    return _clock


class Case:
    """Named checks of one bench case. A check counts once, however often it fails."""

    def __init__(self, name):
        self.name = name
        self.checks = {}
        self.figures = {}
        self.notes = []

    def check(self, name, ok, detail=""):
        entry = self.checks.setdefault(name, {"failed": 0, "detail": ""})
        if not ok:
            if not entry["failed"]:
                entry["detail"] = detail
            entry["failed"] += 1
        return bool(ok)

    @property
    def failures(self):
        return [name for name, entry in self.checks.items() if entry["failed"]]

    def record(self):
        return {"case": self.name, "checks": self.checks, "figures": self.figures, "notes": self.notes}

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        """Append the case to the logic bench's record file, a crash as a failed check, and fail the test on a miss."""
        if error is not None:
            self.check("runs", False, f"{kind.__name__}: {error}")
        path = os.environ.get("KEDRIN_LOGIC_RECORDS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps(self.record()) + "\n")
        missed = {name: self.checks[name] for name in self.failures}
        if error is None:
            assert not missed, f"{self.name}: {missed}"
        return False


class Bench:
    """The DUT with a Loop as its plant.

    Outputs change only on rising hk_clk edges and the synchronisers sample only there, so each step waits for a
    falling edge, reads the outputs, runs every reference period that starts before the next rising edge with
    those outputs, and drives the inputs as the last reference edge before that rising edge left them.
    """

    def __init__(self, dut, loop, case=None, seed=1):
        self.dut = dut
        self.loop = loop
        self.case = case or Case("run")
        self.random = random.Random(seed)
        start_clock(dut)
        self.now = now()
        self.next_start = self.now + self.random.random() * loop.period
        self.periods = 0
        self.divider = 0
        self.inputs = (0, False, False, 0)
        self.driven = None
        self.pending = deque()
        self.stop_at = None
        self.last_edge = None
        self.force = {}
        self.divider_edges = deque(maxlen=8)
        self.outputs = None
        self.preset_rise = None
        self.in_reset = False
        self.settling = 0
        self.events = []
        self.releases = []
        self.code_steps = []
        self.trace = []
        self.release = None

    def configure(self, out_en=0xFF, band_force=None):
        self.dut.skew_we.value = 0
        self.dut.skew_phase.value = 0
        self.dut.skew_code.value = 16
        self.dut.out_en.value = out_en
        self.dut.band_force_en.value = int(band_force is not None)
        self.dut.band_force.value = band_force or 0

    # one housekeeping cycle

    async def step(self):
        await FallingEdge(self.dut.hk_clk)
        self.now = now()
        rise = self.now - HK_PERIOD / 2
        self._read(rise)
        self.settling = max(self.settling - 1, 0)
        self._advance(rise + HK_PERIOD)
        self._drive()

    def _read(self, rise):
        outputs = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if value.is_resolvable:
                outputs[name] = int(value)
            elif self.settling:
                outputs[name] = RESET_VALUES[name]
            else:
                self.case.check("outputs_known", False, f"{name} = {value} at {rise * 1e9:.1f} ns")
                outputs[name] = 0 if self.outputs is None else self.outputs[name]
        self._monitor(rise, outputs)
        self.outputs = outputs

    def _monitor(self, rise, outputs):
        check, at = self.case.check, f"at {rise * 1e9:.1f} ns"
        check("gates_only_in_lock", not outputs["gate"] or outputs["lock"], f"gate {outputs['gate']:08b} with lock low {at}")
        check("preset_apart_from_pfd_en", not (outputs["preset"] and outputs["pfd_en"]), f"preset and pfd_en both high {at}")
        values = [binary(outputs[name]) for name in CODES]
        for k in range(4):
            distance = abs(values[k] - values[k + 4])
            check("code_clamp", distance <= CLAMP, f"code{k + 1} = {values[k]}, code{k + 5} = {values[k + 4]} {at}")
        if self.outputs is None:
            if outputs["preset"]:
                self.preset_rise = rise
            return
        was = self.outputs
        if outputs["preset"] and not was["preset"]:
            self.preset_rise = rise
            check("preset_after_pfd_en_gap", self.in_reset or not was["pfd_en"], f"preset rose as pfd_en fell {at}")
        if outputs["pfd_en"] and not was["pfd_en"]:
            check("pfd_en_after_preset_gap", not was["preset"], f"pfd_en rose as preset fell {at}")
        if outputs["lor"] and not was["lor"] and self.divider_edges:
            quiet = rise - max(edge for edge in self.divider_edges if edge <= rise)
            check("lor_only_without_edges", quiet >= 6 * HK_PERIOD - 1e-12,
                  f"lor rose {quiet * 1e9:.1f} ns after a divider edge {at}")
        if was["preset"] and not outputs["preset"] and self.preset_rise is not None:
            length = rise - self.preset_rise
            check("preset_8_cycles", length >= 8 * self.loop.period,
                  f"preset held {length / self.loop.period:.2f} reference cycles {at}")
        for name in EVENTS:
            if outputs[name] != was[name]:
                self.events.append((rise, name, outputs[name]))
        if outputs["pfd_en"] and not was["pfd_en"]:
            self.releases.append((rise, outputs["band"]))
        # a reset takes every code back to 16 in one move
        for k, name in enumerate(CODES):
            old, new = was[name], outputs[name]
            if old != new and not self.in_reset:
                flipped = bin(old ^ new).count("1")
                check("gray_one_bit", flipped == 1, f"{name} {old:05b} to {new:05b} {at}")
                check("code_one_lsb", abs(binary(new) - binary(old)) == 1, f"{name} {binary(old)} to {binary(new)} {at}")
                self.code_steps.append((rise, k, binary(old), binary(new)))

    def _advance(self, next_rise):
        band, preset, pfd_en = self.outputs["band"], self.outputs["preset"], self.outputs["pfd_en"]
        while self.next_start < next_rise:
            end = self.next_start + self.loop.period
            if self.stop_at is not None and end > self.stop_at:
                break
            samp, fast, slow = self.loop.cycle(band, bool(preset), bool(pfd_en))
            self.periods += 1
            if self.periods % 8 == 0:
                self.divider ^= 1
                self.divider_edges.append(end)
            self.pending.append((end, samp, bool(fast), bool(slow), self.divider))
            self.trace.append((end, self.loop.error, self.loop.vd, self.loop.period))
            self.last_edge = end
            self.next_start = end
        while self.pending and self.pending[0][0] <= next_rise:
            self.inputs = self.pending.popleft()[1:]

    def _drive(self):
        samp, fast, slow, divider = self.inputs
        samp = self.force.get("samp", samp)
        fast = self.force.get("vd_fast", fast)
        slow = self.force.get("vd_slow", slow)
        wanted = (samp, int(fast), int(slow), divider)
        if wanted == self.driven:
            return
        self.dut.samp.value = wanted[0]
        self.dut.vd_fast.value = wanted[1]
        self.dut.vd_slow.value = wanted[2]
        self.dut.ref_div16.value = wanted[3]
        self.driven = wanted

    # sequences

    async def reset(self, cycles=5):
        """Assert rst_n for some cycles. The reset itself may drop pfd_en and raise preset together.

        From power-up the sequenced outputs stay unknown until the reset's second edge, so during its first cycles
        an unknown output reads as its reset value.
        """
        self.dut.rst_n.value = 0
        self.in_reset = True
        self.settling = SETTLE_CYCLES
        for _ in range(cycles):
            await self.step()
        self.dut.rst_n.value = 1
        self.in_reset = False
        self.release = self.now
        self.events.append((self.now, "rst_n", 1))

    async def run(self, seconds):
        for _ in range(round(seconds / HK_PERIOD)):
            await self.step()

    async def run_until(self, condition, seconds):
        for _ in range(round(seconds / HK_PERIOD)):
            await self.step()
            if condition(self):
                return True
        return False

    async def hold(self, name, value, cycles):
        """Override one of the loop's outputs (samp, vd_fast or vd_slow) for a number of cycles."""
        self.force[name] = value
        for _ in range(cycles):
            await self.step()
        del self.force[name]

    async def write_skew(self, phase, code):
        self.dut.skew_we.value = 1
        self.dut.skew_phase.value = phase
        self.dut.skew_code.value = code
        await self.step()
        self.dut.skew_we.value = 0

    def swap(self, loop):
        """Carry on with another loop (a new reference frequency) from the next reference period."""
        self.loop = loop

    def stop_after(self, residue):
        """Stop the reference after the next period whose count is residue modulo 8 (0: on a divider edge)."""
        count = self.periods + 1
        while count % 8 != residue % 8:
            count += 1
        self.stop_at = self.next_start + (count - self.periods + 0.5) * self.loop.period

    def resume(self):
        self.stop_at = None
        self.next_start = max(self.next_start, self.now + self.random.random() * self.loop.period)
        return self.next_start

    # reading the record

    def times(self, name, value, after=-math.inf):
        return [time for time, event, level in self.events if event == name and level == value and time > after]

    def first(self, name, value, after=-math.inf):
        found = self.times(name, value, after)
        return found[0] if found else None

    def trials(self, after=-math.inf, before=math.inf):
        """Bands of the trials released between two times, in order (a trial begins where pfd_en rises)."""
        return [band for time, band in self.releases if after < time < before]

    def outcomes(self, after=-math.inf):
        """Each trial since a time: its band, release time and how it ended (lock, rejected or open)."""
        result = []
        for time, band in self.releases:
            if time <= after:
                continue
            locked, ended = self.first("lock", 1, time), self.first("pfd_en", 0, time)
            if locked is not None and (ended is None or locked < ended):
                outcome = "lock"
            else:
                outcome = "rejected" if ended is not None else "open"
            result.append({"band": band, "release": time, "outcome": outcome})
        return result

    def settled_since(self, lock_rise):
        """Start of the run's final stretch of periods with the error within 1 % of T, or None."""
        if lock_rise is None or not self.outputs["lock"] or self.times("lock", 0, lock_rise):
            return None
        stretch, start = 0, None
        for end, error, _, period in reversed(self.trace):
            if end < lock_rise or not abs(error) <= SETTLE_TOLERANCE * period:
                break
            stretch, start = stretch + 1, end
        if stretch < SETTLE_PERIODS:
            return None
        return max(start - self.loop.period, lock_rise)


async def run_start(dut, loop, max_us, hold_us=1.0, band_force=None, out_en=0xFF, seed=1, case=None):
    """Reset the controller with the loop as it stands and run until lock plus hold_us, or max_us.

    Times are in microseconds from the release of rst_n. settle_us is when the lock flag is high and the loop's error
    stays within 1 % of T to the end of the run (at least 100 periods), or None.
    """
    bench = Bench(dut, loop, case=case, seed=seed)
    bench.configure(out_en=out_en, band_force=band_force)
    await bench.reset()
    release = bench.release
    locked = await bench.run_until(lambda b: b.outputs["lock"], max_us * 1e-6)
    result = {"lock_us": None, "settle_us": None, "lock_delay_ratio": None, "lock_vd": None}
    if locked:
        rise = bench.first("lock", 1, release)
        result.update(lock_us=(rise - release) * 1e6, lock_delay_ratio=loop.delay / loop.period, lock_vd=loop.vd)
        remaining = max_us * 1e-6 - (bench.now - release)
        await bench.run(min(hold_us * 1e-6, max(remaining, 0.0)))
        settled = bench.settled_since(rise)
        if settled is not None:
            result["settle_us"] = (settled - release) * 1e6
    result.update(
        end_delay_ratio=loop.delay / loop.period,
        end_vd=loop.vd,
        end_error=loop.error,
        lock=bool(bench.outputs["lock"]),
        cal_fail=bool(bench.first("cal_fail", 1, release) is not None),
        band=bench.outputs["band"],
        trials=[dict(trial, release_us=(trial.pop("release") - release) * 1e6) for trial in bench.outcomes(release)],
        failures=bench.case.failures,
        bench=bench,
    )
    return result
