"""Reset test: every output bit known and at its reset value, from power-up with unknown inputs."""

import cocotb
from cocotb.triggers import FallingEdge, Timer
from cocotb.types import Logic, LogicArray

from harness import CODES, OUTPUTS, Case, gray, start_clock

RESET_VALUES = {"band": 1, "preset": 1, "pfd_en": 0, "gate": 0, "lock": 0, "lor": 0, "cal_fail": 0,
                **{name: gray(16) for name in CODES}}
ASYNCHRONOUS = {"ref_div16": 1, "samp": 5, "vd_fast": 1, "vd_slow": 1}


def unknown(width):
    return LogicArray("X" * width) if width > 1 else Logic("X")


def sample(dut, case, unknown_bits, when, expect_reset):
    for name in OUTPUTS:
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
        sample(dut, case, unknown_bits, "before any clock edge", True)

        # clocked in reset
        start_clock(dut)
        for cycle in range(8):
            await FallingEdge(dut.hk_clk)
            sample(dut, case, unknown_bits, f"in reset, cycle {cycle}", True)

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
            sample(dut, case, unknown_bits, f"{cycle} cycles after release", False)

        # asserted again between clock edges, which must act with no edge
        await FallingEdge(dut.hk_clk)
        await Timer(3, unit="ns")
        dut.rst_n.value = 0
        await Timer(2, unit="ns")
        sample(dut, case, unknown_bits, "2 ns after a reset between clock edges", True)

        case.figures["unknown_outputs"] = len(unknown_bits)
        case.check("every_bit_known", not unknown_bits, f"unknown: {sorted(unknown_bits)}")
