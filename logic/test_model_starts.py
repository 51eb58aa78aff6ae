"""Preset starts of the controller around the loop model at one corner, for the model bench."""

import json
import os
import zlib

import cocotb

from harness import run_start
from kedrin.model import Loop, Parameters, verdict

FREQUENCIES = [200e6, 250e6, 300e6]
BANDS = [0, 1, 2, 3]
PHASES = [0.1, 0.45, 0.8]
RUN_US = 10.0
HOLD_US = 1.0
# a reference 2 % below a band's slow edge pins that band there with the pattern still right (design review R1)
BELOW_EDGE = 0.98


def frequencies(parameters):
    """200, 250 and 300 MHz, and 2 % below the slow edge of W of every band where that lies between them."""
    found = list(FREQUENCIES)
    for band in BANDS:
        fref = BELOW_EDGE / parameters.delay(band, -parameters.vwin)
        if FREQUENCIES[0] <= fref <= FREQUENCIES[-1]:
            found.append(fref)
    return found


def starts(parameters):
    """Every band before reset, vd at either window edge and the middle, three phases of the reference."""
    for fref in frequencies(parameters):
        for band in BANDS:
            for vd in (-parameters.vwin, 0.0, parameters.vwin):
                for phase in PHASES:
                    yield fref, band, vd, phase


@cocotb.test()
async def preset_starts(dut):
    parameters = Parameters.load(os.environ["KEDRIN_MODEL_PARAMETERS"])
    path = os.environ["KEDRIN_MODEL_STARTS"]
    with open(path, "w") as record:
        for fref, band, vd, phase in starts(parameters):
            name = f"{fref / 1e6:.1f}MHz/band{band}/vd{vd * 1e3:+.0f}mV/phase{phase:.2f}"
            loop = Loop(parameters, fref, band=band, vd=vd, phase=phase)
            result = await run_start(dut, loop, RUN_US, hold_us=HOLD_US, seed=zlib.crc32(name.encode()))
            entry = {"start": name, "fref": fref, "band": band, "vd": vd, "phase": phase, "verdict": verdict(loop),
                     "end_band": result["band"], "checks_failed": list(result["failures"])}
            for key in ("lock_us", "settle_us", "lock_delay_ratio", "lock_vd", "end_delay_ratio", "end_vd", "end_error", "lock",
                        "cal_fail", "trials"):
                entry[key] = result[key]
            record.write(json.dumps(entry) + "\n")
            record.flush()
