"""Self-checking cases of the controller, closed around the loop at each corner's parameter set."""

import math
import random
import zlib
from pathlib import Path

import cocotb

from harness import CLAMP, HK_PERIOD, Bench, Case, binary, run_start
from kedrin.model import Loop, Parameters

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold"]
FREQUENCIES = [200e6, 250e6, 300e6]
BANDS = [0, 1, 2, 3]
LOCK_LIMIT = 5e-6
HOLD = 1e-6
RETRY = 64e-6
LOCK_FALL_LIMIT = 200e-9
DRAIN_CYCLES = 4
REJECT_CYCLES = 4
ACCEPT_CYCLES = 16
TRIAL_EDGES = 32
LOCKED_PATTERN = 0b01100
RETURN_CYCLES = 16
FALSE_LOCK_CYCLES = 16
STEP_CYCLES = 16
TWO_PERIODS = 0b01010

# The divider's edges must come at most four and at least one housekeeping cycle apart, which holds from 100 to
# 400 MHz; cases outside the specification's range keep within this with some margin.
OBSERVABLE = (105e6, 380e6)


SETS = {corner: Parameters.load(ROOT / "tests" / "cases" / f"model_{corner}.json") for corner in CORNERS}


def seed(name):
    return zlib.crc32(name.encode())


def delay(parameters, band, vd):
    return Loop(parameters, 250e6, band=band, vd=vd).delay


def inner_window(parameters, band):
    """Periods that the band holds inside its inner window, shortest first."""
    return delay(parameters, band, parameters.vlock), delay(parameters, band, -parameters.vlock)


def home_band(parameters, fref):
    """The band whose inner window holds the period nearest its middle (log scale)."""
    period = 1 / fref
    scores = {}
    for band in BANDS:
        short, long = inner_window(parameters, band)
        if short <= period <= long:
            scores[band] = abs(math.log(period / math.sqrt(short * long)))
    if not scores:
        raise ValueError(f"no band holds {fref / 1e6:.0f} MHz")
    return min(scores, key=scores.get)


def below_frequency(parameters):
    """A reference below every band's window edge that the divider timeout still follows, or None."""
    slowest = 1 / delay(parameters, 3, -parameters.vwin)
    fref = max(0.85 * slowest, OBSERVABLE[0])
    return fref if fref < 0.97 * slowest else None


def above_frequency(parameters):
    """A reference above every band's window edge that the synchroniser still follows, or None."""
    fastest = 1 / delay(parameters, 0, parameters.vwin)
    fref = min(1.15 * fastest, OBSERVABLE[1])
    return fref if fref > 1.03 * fastest else None


BELOW = {corner: below_frequency(parameters) for corner, parameters in SETS.items()}
ABOVE = {corner: above_frequency(parameters) for corner, parameters in SETS.items()}


def overlap_frequency(parameters):
    """A frequency in the middle of two adjacent bands' common inner window, with the two bands."""
    for band in (1, 2, 0):
        short = max(inner_window(parameters, band)[0], inner_window(parameters, band + 1)[0])
        long = min(inner_window(parameters, band)[1], inner_window(parameters, band + 1)[1])
        if short < long:
            return 1 / math.sqrt(short * long), (band, band + 1)
    raise ValueError("no two adjacent bands share an inner window")


def in_window(bench, parameters):
    loop = bench.loop
    return abs(loop.vd) <= parameters.vwin and abs(loop.error) <= 0.01 * loop.period


def start_loop(parameters, fref, name, band=1, vd=0.0):
    return Loop(parameters, fref, band=band, vd=vd, phase=random.Random(seed(name)).random())


async def locked_bench(dut, case, parameters, fref):
    bench = Bench(dut, start_loop(parameters, fref, case.name), case=case, seed=seed(case.name))
    bench.configure()
    await bench.reset()
    locked = await bench.run_until(lambda b: b.outputs["lock"], LOCK_LIMIT)
    case.check("first_lock", locked, f"no lock within {LOCK_LIMIT * 1e6:.0f} us at {fref / 1e6:.1f} MHz")
    await bench.run(0.5e-6)
    return bench


async def relock(bench, case, parameters, since, skipped=None):
    locked = await bench.run_until(lambda b: b.outputs["lock"], LOCK_LIMIT)
    case.check("relocks", locked, f"no lock within {LOCK_LIMIT * 1e6:.0f} us of the restart")
    if skipped is not None:
        tried = bench.trials(since)
        case.check("skips_failed_band", skipped not in tried, f"band {skipped} tried again: {tried}")
    await bench.run(HOLD)
    case.notes.append(f"relocked in band {bench.outputs['band']} at vd {bench.loop.vd * 1e3:.0f} mV")
    case.check("relocked_in_window", bench.outputs["lock"] and in_window(bench, parameters),
               f"vd {bench.loop.vd:.3f} V, error {bench.loop.error * 1e12:.1f} ps")


# lock from every band start

@cocotb.test()
@cocotb.parametrize(corner=list(SETS), fref=FREQUENCIES, band=BANDS)
async def lock_start(dut, corner, fref, band):
    name = f"lock_start/{corner}/{fref / 1e6:.0f}MHz/band{band}"
    parameters = SETS[corner]
    with Case(name) as case:
        vd = (-parameters.vwin, 0.0, parameters.vwin)[band % 3]
        loop = start_loop(parameters, fref, name, band=band, vd=vd)
        result = await run_start(dut, loop, max_us=LOCK_LIMIT * 1e6, hold_us=HOLD * 1e6, case=case, seed=seed(name))
        bench = result["bench"]
        trials = [trial["band"] for trial in result["trials"]]
        case.check("locks", result["lock_us"] is not None, f"no lock within {LOCK_LIMIT * 1e6:.0f} us, trials {trials}")
        case.check("no_cal_fail", not result["cal_fail"], f"cal_fail rose, trials {trials}")
        case.check("at_most_three_trials", len(trials) <= 3, f"trials {trials}")
        case.check("held_in_window", result["lock"] and in_window(bench, parameters),
                   f"vd {loop.vd:.3f} V, error {loop.error * 1e12:.1f} ps, band {bench.outputs['band']}")
        if result["lock_us"] is not None:
            case.figures["lock_us"] = result["lock_us"]
        locked_at = "no lock" if result["lock_us"] is None else f"lock at {result['lock_us']:.2f} us"
        case.notes.append(f"trials {', '.join(map(str, trials))}, {locked_at}, vd {loop.vd * 1e3:.0f} mV, "
                          f"D/T {loop.delay / loop.period:.4f}")


# calibration that can't succeed (R1)

@cocotb.test()
async def coverage(dut):
    """Corners where no reference outside every band stays within what the divider timeout can follow."""
    with Case("coverage") as case:
        for corner in CORNERS:
            if BELOW[corner] is None:
                reach = 1e-6 / delay(SETS[corner], 3, -SETS[corner].vwin)
                case.notes.append(f"below_every_band/{corner} not built: band 3 reaches {reach:.0f} MHz, under "
                                  f"the {OBSERVABLE[0] / 1e6:.0f} MHz that the divider timeout follows")
            if ABOVE[corner] is None:
                reach = 1e-6 / delay(SETS[corner], 0, SETS[corner].vwin)
                case.notes.append(f"above_every_band/{corner} not built: band 0 reaches {reach:.0f} MHz, over "
                                  f"the {OBSERVABLE[1] / 1e6:.0f} MHz that the synchroniser follows")


@cocotb.test()
@cocotb.parametrize(corner=[corner for corner in CORNERS if BELOW[corner] is not None])
async def below_every_band(dut, corner):
    name = f"below_every_band/{corner}"
    parameters = SETS[corner]
    with Case(name) as case:
        # under the slowest band's reach at the slow window edge, where the taps can still read 0, 0, 1, 1
        fref = BELOW[corner]
        case.notes.append(f"reference {fref / 1e6:.1f} MHz")
        bench = Bench(dut, start_loop(parameters, fref, name), case=case, seed=seed(name))
        bench.configure()
        await bench.reset()
        failed = await bench.run_until(lambda b: b.outputs["cal_fail"], LOCK_LIMIT)
        case.check("cal_fail_rises", failed, f"no cal_fail within {LOCK_LIMIT * 1e6:.0f} us at {fref / 1e6:.1f} MHz")
        if failed:
            raised = bench.first("cal_fail", 1)
            case.check("search_path", bench.trials(bench.release, raised) == [1, 2, 3],
                       f"trials {bench.trials(bench.release, raised)} against [1, 2, 3]")
            retried = await bench.run_until(lambda b: b.trials(raised), RETRY + 2e-6)
            case.check("search_retries", retried, "no trial after cal_fail")
            if retried:
                wait = bench.releases[-1][0] - raised
                case.check("retry_after_64us", RETRY <= wait <= RETRY + 1e-6, f"next trial {wait * 1e6:.3f} us after cal_fail")
                released = bench.first("preset", 0, raised)
                case.check("preset_held_while_waiting", released is not None and released - raised >= RETRY,
                           "preset fell during the wait")
                case.check("cal_fail_held", bench.first("cal_fail", 0, raised) is None, "cal_fail fell before a band locked")
                case.check("first_band_again", bench.trials(raised)[0] == 1, f"retry began with band {bench.trials(raised)[0]}")
                case.figures["retry_us"] = wait * 1e6
        case.check("never_locks", bench.first("lock", 1) is None, "lock rose with no band that holds the period")


@cocotb.test()
@cocotb.parametrize(corner=[corner for corner in CORNERS if ABOVE[corner] is not None])
async def above_every_band(dut, corner):
    name = f"above_every_band/{corner}"
    parameters = SETS[corner]
    with Case(name) as case:
        fref = ABOVE[corner]
        case.notes.append(f"reference {fref / 1e6:.1f} MHz")
        bench = Bench(dut, start_loop(parameters, fref, name), case=case, seed=seed(name))
        bench.configure()
        await bench.reset()
        failed = await bench.run_until(lambda b: b.outputs["cal_fail"], LOCK_LIMIT)
        case.check("cal_fail_rises", failed, f"no cal_fail within {LOCK_LIMIT * 1e6:.0f} us at {fref / 1e6:.1f} MHz")
        case.check("search_path", bench.trials(bench.release) == [1, 0], f"trials {bench.trials(bench.release)} against [1, 0]")
        case.check("never_locks", bench.first("lock", 1) is None, "lock rose with no band that holds the period")


# false lock (R5)

@cocotb.test()
@cocotb.parametrize(corner=list(SETS))
async def false_lock(dut, corner):
    """The reference moves out of the locked band, which pins vd at a window edge."""
    name = f"false_lock/{corner}"
    parameters = SETS[corner]
    with Case(name) as case:
        bench = await locked_bench(dut, case, parameters, 300e6)
        failed_band = bench.outputs["band"]

        # a period that the failed band can't reach even at its window edges, from another band's inner window
        reach = (delay(parameters, failed_band, parameters.vwin), delay(parameters, failed_band, -parameters.vwin))
        choices = [math.sqrt(inner_window(parameters, band)[0] * inner_window(parameters, band)[1])
                   for band in BANDS if band != failed_band]
        choices = [period for period in choices if (period > 1.05 * reach[1] or period < 0.95 * reach[0])
                   and OBSERVABLE[0] <= 1 / period <= OBSERVABLE[1]]
        if not case.check("frequency_found", bool(choices), f"every band reaches band {failed_band}'s range"):
            return
        period = max(choices, key=lambda value: abs(math.log(value / math.sqrt(reach[0] * reach[1]))))
        swapped = bench.now
        case.notes.append(f"locked at 300 MHz in band {failed_band}, reference moved to {1e-6 / period:.1f} MHz")
        bench.swap(Loop(parameters, 1 / period, band=failed_band, vd=bench.loop.vd, phase=0.0))
        fell = await bench.run_until(lambda b: not b.outputs["lock"], 3e-6)
        case.check("false_lock_found", fell, f"lock held after the reference moved to {1e-6 / period:.1f} MHz")
        if fell:
            fall = bench.first("lock", 0, swapped)
            gates = bench.first("gate", 0, swapped)
            case.check("gates_close_with_lock", gates == fall, f"gates closed at {gates}, lock fell at {fall}")
            await bench.run_until(lambda b: b.outputs["preset"], 1e-6)
            preset = bench.first("preset", 1, fall)
            case.check("drain_before_preset", preset is not None and preset - fall >= DRAIN_CYCLES * HK_PERIOD - 1e-12,
                       f"preset {None if preset is None else (preset - fall) * 1e9} ns after the gates closed")
            await relock(bench, case, parameters, fall, skipped=failed_band)


@cocotb.test()
@cocotb.parametrize(corner=list(SETS))
async def sampler_glitch(dut, corner):
    """A two-period pattern for 15 cycles is tolerated; for 16 cycles it is a false lock."""
    name = f"sampler_glitch/{corner}"
    parameters = SETS[corner]
    with Case(name) as case:
        fref, _ = overlap_frequency(parameters)
        bench = await locked_bench(dut, case, parameters, fref)
        locked_band = bench.outputs["band"]
        case.notes.append(f"reference {fref / 1e6:.1f} MHz, locked in band {locked_band}")

        start = bench.now
        await bench.hold("samp", TWO_PERIODS, FALSE_LOCK_CYCLES - 1)
        await bench.run(0.5e-6)
        case.check("short_glitch_tolerated", bench.first("lock", 0, start) is None, "lock fell on a 15-cycle glitch")

        start = bench.now
        await bench.hold("samp", TWO_PERIODS, FALSE_LOCK_CYCLES)
        await bench.run_until(lambda b: not b.outputs["lock"], 1e-6)
        fall = bench.first("lock", 0, start)
        # two synchroniser stages, then sixteen bad cycles
        expected = (FALSE_LOCK_CYCLES + 2.5) * HK_PERIOD
        case.check("long_glitch_caught", fall is not None and abs(fall - start - expected) < 1e-12,
                   f"lock fell {None if fall is None else (fall - start) * 1e9} ns after the glitch began, "
                   f"against {expected * 1e9:.0f} ns")
        if fall is not None:
            await relock(bench, case, parameters, fall, skipped=locked_band)


@cocotb.test()
@cocotb.parametrize(comparator=["vd_fast", "vd_slow"])
async def comparator_filter(dut, comparator):
    """A comparator held 3 cycles in a trial is ignored and 4 cycles rejects the band; in lock 15 cycles are ignored."""
    name = f"comparator_filter/{comparator}"
    parameters = next(iter(SETS.values()))
    with Case(name) as case:
        bench = Bench(dut, start_loop(parameters, 250e6, name), case=case, seed=seed(name))
        bench.configure()
        for cycles in (REJECT_CYCLES - 1, REJECT_CYCLES):
            await bench.reset()
            await bench.run_until(lambda b: b.outputs["pfd_en"], 1e-6)
            start, band = bench.now, bench.outputs["band"]
            await bench.hold(comparator, True, cycles)
            await bench.run(4 * HK_PERIOD)
            ended = bench.first("pfd_en", 0, start)
            if cycles < REJECT_CYCLES:
                case.check("short_pulse_ignored", ended is None, f"trial ended on a {cycles}-cycle {comparator}")
                continue

            # two synchroniser stages, then four cycles set
            expected = (REJECT_CYCLES + 2.5) * HK_PERIOD
            case.check("rejects_on_time", ended is not None and abs(ended - start - expected) < 1e-12,
                       f"trial ended {None if ended is None else (ended - start) * 1e9} ns after {comparator} rose, "
                       f"against {expected * 1e9:.0f} ns")
            await bench.run_until(lambda b: b.outputs["pfd_en"], 1e-6)
            wanted = band - 1 if comparator == "vd_fast" else band + 1
            case.check("direction", bench.trials(start)[:1] == [wanted],
                       f"{comparator} in band {band} led to {bench.trials(start)[:1]}, against [{wanted}]")

        # a spurious rejection can leave the search no band that holds the period, so start afresh
        await bench.reset()
        locked = await bench.run_until(lambda b: b.outputs["lock"], LOCK_LIMIT)
        case.check("locks", locked, f"no lock within {LOCK_LIMIT * 1e6:.0f} us")
        await bench.run(0.3e-6)
        start = bench.now
        await bench.hold(comparator, True, FALSE_LOCK_CYCLES - 1)
        await bench.run(0.3e-6)
        case.check("lock_ignores_15_cycles", bench.first("lock", 0, start) is None, f"lock fell on 15 cycles of {comparator}")


@cocotb.test()
async def accept_filter(dut):
    """The right pattern for 15 cycles is not enough; 16 cycles raise lock."""
    name = "accept_filter"
    parameters = next(iter(SETS.values()))
    with Case(name) as case:
        bench = Bench(dut, start_loop(parameters, 250e6, name), case=case, seed=seed(name))
        bench.configure()

        # the loop reads the right pattern within a few cycles of release, so the sampler is held at zero around each run
        bench.force["samp"] = 0
        await bench.reset()
        await bench.run_until(lambda b: b.outputs["pfd_en"], 1e-6)
        release = bench.now
        await bench.hold("samp", LOCKED_PATTERN, ACCEPT_CYCLES - 1)
        bench.force["samp"] = 0
        await bench.run(5 * HK_PERIOD)
        case.check("short_run_ignored", bench.first("lock", 1, release) is None, "lock rose on 15 good cycles")
        start = bench.now
        await bench.hold("samp", LOCKED_PATTERN, ACCEPT_CYCLES)
        bench.force["samp"] = 0
        await bench.run(4 * HK_PERIOD)
        del bench.force["samp"]
        rise = bench.first("lock", 1, release)
        expected = (ACCEPT_CYCLES + 2.5) * HK_PERIOD
        case.check("accepts_on_time", rise is not None and abs(rise - start - expected) < 1e-12,
                   f"lock rose {None if rise is None else (rise - start) * 1e9} ns after the pattern, "
                   f"against {expected * 1e9:.0f} ns")
        case.check("same_trial", bench.first("pfd_en", 0, release) is None, "the trial ended before acceptance")


@cocotb.test()
async def trial_timeout(dut):
    """A loop that reports nothing (sampler at zero, comparators quiet): each trial times out towards a slower band."""
    name = "trial_timeout"
    parameters = next(iter(SETS.values()))
    with Case(name) as case:
        fref = 250e6
        bench = Bench(dut, start_loop(parameters, fref, name), case=case, seed=seed(name))
        bench.configure()
        bench.force.update(samp=0, vd_fast=False, vd_slow=False)
        await bench.reset()
        failed = await bench.run_until(lambda b: b.outputs["cal_fail"], 5e-6)
        case.check("cal_fail_rises", failed, "no cal_fail with a sampler that never reads the pattern")
        case.check("search_path", bench.trials(bench.release) == [1, 2, 3], f"trials {bench.trials(bench.release)}")
        for release in bench.times("pfd_en", 1, bench.release):
            end = bench.first("pfd_en", 0, release)
            length = None if end is None else (end - release) * fref
            case.check("trial_length", length is not None and TRIAL_EDGES * 8 - 8 - 10 <= length <= TRIAL_EDGES * 8 + 10,
                       f"trial of {length} reference cycles against 248 to 256")


# loss of reference (R5)

@cocotb.test()
@cocotb.parametrize(corner=list(SETS))
async def reference_stop(dut, corner):
    """The reference stops at each of the eight places in the divider's cycle and returns after 1 us."""
    name = f"reference_stop/{corner}"
    parameters = SETS[corner]
    with Case(name) as case:
        bench = await locked_bench(dut, case, parameters, 200e6)
        falls = []
        for residue in range(8):
            if not bench.outputs["lock"]:
                break
            asked = bench.now
            bench.stop_after(residue)
            await bench.run_until(lambda b: not b.outputs["lock"], 1e-6)
            fall = bench.first("lock", 0, asked)
            if not case.check("lock_falls", fall is not None, f"lock held with the reference stopped (residue {residue})"):
                break
            falls.append(fall - bench.last_edge)
            timeout = fall - bench.divider_edges[-1]
            case.check("timeout_after_last_divider_edge", 6 * HK_PERIOD < timeout <= 7 * HK_PERIOD,
                       f"lock fell {timeout * 1e9:.1f} ns after the last divider edge, against 120 to 140 ns")
            case.check("lock_fall_200ns", fall - bench.last_edge <= LOCK_FALL_LIMIT,
                       f"lock fell {(fall - bench.last_edge) * 1e9:.1f} ns after the last reference edge")
            case.check("lor_with_lock", bench.first("lor", 1, asked) == fall, "lor did not rise with the lock fall")
            gates = bench.first("gate", 0, asked)
            case.check("gates_close_with_lock", gates == fall, f"gates closed at {gates}, lock fell at {fall}")

            await bench.run(1e-6)
            case.check("waits_for_reference", bench.outputs["lor"] and bench.outputs["preset"] and not bench.outputs["pfd_en"]
                       and bench.first("pfd_en", 1, fall) is None, "the search restarted with no reference")

            back = bench.resume() + (8 - bench.periods % 8) * bench.loop.period
            restarted = await bench.run_until(lambda b: not b.outputs["lor"], 2e-6)
            case.check("restarts", restarted, "lor held after the reference returned")
            if restarted:
                restart = bench.first("lor", 0, fall)
                case.check("restart_after_16_cycles", restart - back >= RETURN_CYCLES * HK_PERIOD,
                           f"restart {(restart - back) * 1e9:.1f} ns after the first divider edge")
            locked = await bench.run_until(lambda b: b.outputs["lock"], LOCK_LIMIT)
            case.check("relocks", locked, "no lock after the reference returned")
            await bench.run(0.3e-6)
        case.check("eight_stops", len(falls) == 8, f"{len(falls)} stops measured")
        if falls:
            case.figures["lock_fall_ns"] = max(falls) * 1e9
            case.figures["lock_fall_min_ns"] = min(falls) * 1e9


@cocotb.test()
async def reference_late(dut):
    """No reference at reset release: lor, then a normal start once the reference arrives."""
    name = "reference_late"
    with Case(name) as case:
        parameters = next(iter(SETS.values()))
        bench = Bench(dut, start_loop(parameters, 250e6, name), case=case, seed=seed(name))
        bench.stop_at = bench.now
        bench.configure()
        await bench.reset()
        await bench.run(0.5e-6)
        lor = bench.first("lor", 1, bench.release)
        case.check("lor_without_reference", lor is not None and lor - bench.release <= 200e-9,
                   f"lor {None if lor is None else (lor - bench.release) * 1e9} ns after reset release")
        case.check("holds_preset", bench.outputs["preset"] and not bench.outputs["pfd_en"] and not bench.outputs["lock"],
                   "loop released with no reference")
        back = bench.resume()
        await relock(bench, case, parameters, back)


# code registers (R6, S3)

async def code_run(dut, case, targets, seconds):
    """Lock, write the targets, and run; returns the bench, the codes before and after, and each code's steps."""
    parameters = next(iter(SETS.values()))
    bench = await locked_bench(dut, case, parameters, 250e6)
    start = [binary(bench.outputs[f"code{k + 1}"]) for k in range(8)]
    written = bench.now
    for phase, code in targets.items():
        await bench.write_skew(phase, code)
    await bench.run(seconds)
    final = [binary(bench.outputs[f"code{k + 1}"]) for k in range(8)]
    steps = [[step for step in bench.code_steps if step[1] == k and step[0] > written] for k in range(8)]
    for k in range(8):
        target = targets.get(k, start[k])
        for _, _, old, new in steps[k]:
            case.check("steps_toward_target", (new - old) * (target - old) > 0,
                       f"code{k + 1} stepped {old} to {new} with target {target}")
    return bench, start, final, steps, written


@cocotb.test()
async def skew_writes(dut):
    targets = {0: 20, 1: 12, 2: 19, 4: 22, 5: 10, 6: 13, 7: 10}
    with Case("skew_writes") as case:
        bench, start, final, steps, written = await code_run(dut, case, targets, 2.5e-6)
        for k in range(8):
            target = targets.get(k, start[k])
            case.check("reaches_target", final[k] == target, f"code{k + 1} = {final[k]} against {target}")
            case.check("step_count", len(steps[k]) == abs(target - start[k]),
                       f"code{k + 1} took {len(steps[k])} steps for {abs(target - start[k])} LSB")
            times = [step[0] for step in steps[k]]
            if times:
                case.check("first_step", times[0] - written <= (STEP_CYCLES + 8) * HK_PERIOD,
                           f"code{k + 1} first moved {(times[0] - written) * 1e9:.0f} ns after its write")
            for before, after in zip(times, times[1:]):
                case.check("one_lsb_per_16_cycles", abs(after - before - STEP_CYCLES * HK_PERIOD) < 1e-12,
                           f"code{k + 1} steps {(after - before) * 1e9:.1f} ns apart")
        partners = [abs(step[0] - other[0]) for k in range(4) for step in steps[k] for other in steps[k + 4]]
        case.check("partners_step_apart", all(gap > 1e-12 for gap in partners), "codes k and k+4 stepped together")

        # a second write to the same phase
        await bench.write_skew(0, 17)
        await bench.run(1.2e-6)
        case.check("new_target", binary(bench.outputs["code1"]) == 17,
                   f"code1 = {binary(bench.outputs['code1'])} against 17")


@cocotb.test()
async def skew_clamp(dut):
    """Targets beyond the clamp stop each pair at eight LSB apart."""
    targets = {0: 31, 4: 0, 1: 0, 5: 31, 2: 28, 6: 18, 3: 5, 7: 11}
    with Case("skew_clamp") as case:
        bench, start, final, steps, _ = await code_run(dut, case, targets, 6e-6)
        for k in range(3):
            case.check("pair_stops_at_clamp", abs(final[k] - final[k + 4]) == CLAMP,
                       f"code{k + 1} = {final[k]}, code{k + 5} = {final[k + 4]}")
        case.check("first_pair_splits_evenly", (final[0], final[4]) == (16 + CLAMP // 2, 16 - CLAMP // 2),
                   f"code1 = {final[0]}, code5 = {final[4]}")
        case.check("legal_pair_reaches", (final[3], final[7]) == (5, 11), f"code4 = {final[3]}, code8 = {final[7]}")
        late = [step for step in bench.code_steps if step[0] > bench.now - 1e-6]
        case.check("clamped_codes_hold", not late, f"{len(late)} code steps in the last microsecond")


# band_force

@cocotb.test()
@cocotb.parametrize(corner=list(SETS))
async def band_force(dut, corner):
    name = f"band_force/{corner}"
    parameters = SETS[corner]
    with Case(name) as case:
        band = home_band(parameters, 250e6)
        loop = start_loop(parameters, 250e6, name, band=(band + 2) % 4)
        result = await run_start(dut, loop, max_us=LOCK_LIMIT * 1e6, hold_us=HOLD * 1e6, band_force=band, case=case,
                                 seed=seed(name))
        trials = [trial["band"] for trial in result["trials"]]
        case.check("forced_band_only", trials == [band], f"trials {trials} with band {band} forced")
        case.check("locks", result["lock_us"] is not None, f"no lock in forced band {band}")
        case.check("held_in_window", result["lock"] and in_window(result["bench"], parameters),
                   f"vd {loop.vd:.3f} V, error {loop.error * 1e12:.1f} ps")


@cocotb.test()
async def band_force_reject(dut):
    """A forced band that can't reach the reference: cal_fail after its one trial, and the same band 64 us later."""
    name = "band_force_reject"
    with Case(name) as case:
        parameters = next(iter(SETS.values()))
        band = 3
        fref = 1.3 / delay(parameters, band, parameters.vwin)
        bench = Bench(dut, start_loop(parameters, fref, name), case=case, seed=seed(name))
        bench.configure(band_force=band)
        await bench.reset()
        failed = await bench.run_until(lambda b: b.outputs["cal_fail"], LOCK_LIMIT)
        case.check("cal_fail_rises", failed, f"no cal_fail at {fref / 1e6:.1f} MHz in forced band {band}")
        if failed:
            raised = bench.first("cal_fail", 1)
            case.check("one_trial", bench.trials(bench.release, raised) == [band],
                       f"trials {bench.trials(bench.release, raised)}")
            retried = await bench.run_until(lambda b: b.trials(raised), RETRY + 2e-6)
            case.check("retries_forced_band", retried and bench.trials(raised) == [band],
                       f"trials after cal_fail {bench.trials(raised)}")
        case.check("never_locks", bench.first("lock", 1) is None, "lock rose in a band that can't hold the period")
