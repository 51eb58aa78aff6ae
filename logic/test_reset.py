"""Reset test: every output bit known and at its reset value, from power-up with unknown inputs and from lock."""

from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import Logic, LogicArray

from harness import AT_ONCE, CODES, OUTPUTS, RESET_VALUES, SEQUENCED, Bench, Case, binary, now, start_clock
from kedrin.model import Loop, Parameters

ROOT = Path(__file__).resolve().parent.parent
ASYNCHRONOUS = {"ref_div16": 1, "samp": 5, "vd_fast": 1, "vd_slow": 1}
HK_NS = 20
POLL_NS = 0.5
# rst_n asserted at these times after a rising hk_clk edge, and a pulse that ends before the next edge
PHASES_NS = (0.5, 7.0, 13.0, 19.5)
SHORT = (7.0, 3.0)
TARGETS = {0: 19, 1: 14, 2: 18, 3: 15, 4: 13, 5: 17, 6: 14, 7: 18}


def unknown(width):
    return LogicArray("X" * width) if width > 1 else Logic("X")


def sample(dut, case, unknown_bits, when, names, expect_reset):
    for name in names:
        value = getattr(dut, name).value
        text = str(value)
        for bit, level in enumerate(reversed(text)):
            if level.lower() in "xzuw-":
                unknown_bits.add(f"{name}[{bit}]")
        if not value.is_resolvable:
            case.check("outputs_known", False, f"{name} = {text} {when}")
        elif expect_reset:
            case.check("reset_values", int(value) == RESET_VALUES[name],
                       f"{name} = {int(value):b} against {RESET_VALUES[name]:b} {when}")


@cocotb.test()
async def reset_outputs(dut):
    unknown_bits = set()
    with Case("reset") as case:
        # power-up: reset asserted, the analog inputs not yet valid, no clock
        dut.rst_n.value = 0
        for name, width in ASYNCHRONOUS.items():
            getattr(dut, name).value = unknown(width)
        dut.skew_we.value = 0
        dut.skew_phase.value = 0
        dut.skew_code.value = 16
        dut.band_force_en.value = 0
        dut.band_force.value = 0
        dut.out_en.value = 0xFF
        dut.hk_clk.value = 0
        await Timer(5, unit="ns")
        sample(dut, case, unknown_bits, "before any clock edge", AT_ONCE, True)

        # Clocked in reset. The sequenced outputs have no reset of their own until the second edge, so they are
        # read from the third cycle on.
        start_clock(dut)
        for cycle in range(8):
            await FallingEdge(dut.hk_clk)
            sample(dut, case, unknown_bits, f"in reset, cycle {cycle}", AT_ONCE if cycle < 2 else OUTPUTS, True)

        # release with valid inputs, a reference and every skew input moving
        for name in ASYNCHRONOUS:
            getattr(dut, name).value = 0
        await FallingEdge(dut.hk_clk)
        dut.rst_n.value = 1
        for cycle in range(400):
            await FallingEdge(dut.hk_clk)
            dut.ref_div16.value = (cycle // 2) % 2
            dut.samp.value = 0b01100 if cycle > 40 else 0
            dut.skew_we.value = cycle % 7 == 0
            dut.skew_phase.value = cycle % 8
            dut.skew_code.value = (cycle * 5) % 32
            sample(dut, case, unknown_bits, f"{cycle} cycles after release", OUTPUTS, False)

        # asserted again between clock edges: the first group must act with no edge, the rest two edges later
        await FallingEdge(dut.hk_clk)
        await Timer(3, unit="ns")
        dut.rst_n.value = 0
        await Timer(2, unit="ns")
        sample(dut, case, unknown_bits, "2 ns after a reset between clock edges", AT_ONCE, True)
        sample(dut, case, unknown_bits, "2 ns after a reset between clock edges", SEQUENCED, False)
        for _ in range(2):
            await RisingEdge(dut.hk_clk)
        await Timer(1, unit="ns")
        sample(dut, case, unknown_bits, "1 ns after the second edge of a reset", OUTPUTS, True)

        case.figures["unknown_outputs"] = len(unknown_bits)
        case.check("every_bit_known", not unknown_bits, f"unknown: {sorted(unknown_bits)}")


def levels(dut, names):
    return {name: int(getattr(dut, name).value) if getattr(dut, name).value.is_resolvable else None for name in names}


async def watch(dut, case, before, asserted, edges, label):
    """Poll the outputs from the assertion through the third rising edge after it. Returns the time from rst_n to
    the first change of a sequenced output from its levels before the reset. The first group must be at reset
    throughout, and the sequenced outputs must move only just after the second edge, every one of them then at its
    reset value."""
    moved = None
    while now() < edges[2] + 1e-9:
        await Timer(POLL_NS, unit="ns")
        at = f"{(now() - asserted) * 1e9:.1f} ns after rst_n fell ({label})"
        fast = levels(dut, AT_ONCE)
        case.check("stops_at_once", all(fast[name] == RESET_VALUES[name] for name in AT_ONCE), f"{fast} {at}")
        slow = levels(dut, SEQUENCED)
        if moved is None and slow != before:
            moved = now()
            case.check("sequenced_on_second_edge", edges[1] < moved <= edges[1] + 1e-9,
                       f"moved {(moved - edges[1]) * 1e9:.1f} ns after the second edge {at}")
        if moved is not None:
            case.check("sequenced_to_reset", all(slow[name] == RESET_VALUES[name] for name in SEQUENCED),
                       f"{ {name: value for name, value in slow.items() if value != RESET_VALUES[name]} } {at}")
        elif now() > edges[1] + 1e-9:
            case.check("sequenced_on_second_edge", False, f"nothing moved by the second edge {at}")
    return None if moved is None else moved - asserted


@cocotb.test()
async def reset_while_locked(dut):
    """rst_n asserted at several phases of hk_clk while locked with the codes off their reset value, and as a pulse
    shorter than a cycle. Every case must relock afterwards."""
    parameters = Parameters.load(ROOT / "tests" / "cases" / "model_tt.json")
    with Case("reset_locked") as case:
        bench = Bench(dut, Loop(parameters, 250e6, band=1, vd=0.0, phase=0.3), case=case, seed=23)
        bench.configure()
        await bench.reset()
        holds = []
        for phase, width in [(phase, None) for phase in PHASES_NS] + [SHORT]:
            label = f"at {phase} ns" + (f", {width} ns long" if width else "")
            locked = await bench.run_until(lambda b: b.outputs["lock"], 5e-6)
            case.check("locks", locked, f"no lock before the reset {label}")
            for k, code in TARGETS.items():
                await bench.write_skew(k, code)
            await bench.run(1.5e-6)
            codes = [binary(bench.outputs[name]) for name in CODES]
            case.check("codes_moved", codes == [TARGETS[k] for k in range(8)], f"codes {codes} before the reset {label}")
            case.check("gates_open", bench.outputs["gate"] == 0xFF and bench.outputs["pfd_en"], f"not running ({label})")

            await RisingEdge(dut.hk_clk)
            await Timer(phase, unit="ns")
            before = levels(dut, SEQUENCED)
            asserted = now()
            dut.rst_n.value = 0
            bench.in_reset = True
            await Timer(1, unit="ps")
            fast = levels(dut, AT_ONCE)
            case.check("stops_at_once", all(fast[name] == RESET_VALUES[name] for name in AT_ONCE), f"{fast} ({label})")
            case.check("sequenced_on_second_edge", levels(dut, SEQUENCED) == before, f"moved at once ({label})")
            first = asserted - phase * 1e-9 + HK_NS * 1e-9
            edges = [first + index * HK_NS * 1e-9 for index in range(3)]
            if width:
                await Timer(width, unit="ns")
                dut.rst_n.value = 1
            hold = await watch(dut, case, before, asserted, edges, label)
            if hold is not None:
                holds.append(hold)
                case.check("held_a_cycle", hold >= HK_NS * 1e-9, f"moved {hold * 1e9:.1f} ns after rst_n ({label})")

            for _ in range(3):
                await bench.step()
            dut.rst_n.value = 1
            for _ in range(2):
                await bench.step()
            bench.in_reset = False
            bench.release = bench.now
        locked = await bench.run_until(lambda b: b.outputs["lock"], 5e-6)
        case.check("locks", locked, "no lock after the last reset")
        if holds:
            case.notes.append(f"sequenced outputs moved {min(holds) * 1e9:.1f} to {max(holds) * 1e9:.1f} ns after rst_n")
