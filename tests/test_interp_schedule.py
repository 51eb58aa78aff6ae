import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import interp  # noqa: E402

PERIOD = 4e-9
VDD = 1.8


def moves(k, levels, first):
    """Times at which interpolator k's bits leave each level for the next, from the bench's own waveforms."""
    waves = interp.code_waves(k, levels, first, PERIOD, VDD)
    assert len({len(points) for points in waves}) == 1
    return np.array(waves[0][2:-2:4])


def stop(index, fraction):
    return interp.edge_time(index, PERIOD) + fraction * PERIOD


def trimmed_levels(hold):
    sweep = [interp.NOMINAL] + [interp.NOMINAL + offset for offset in interp.OFFSETS]
    return sweep + [sweep[-1]] * hold + [interp.NOMINAL - 3]


def test_vd_steps_land_before_the_edges_they_set():
    first_step = stop(interp.ALIGN_EDGES[0], interp.ALIGN_STOPS[0])
    last_step = stop(interp.ALIGN_EDGES[-1], interp.ALIGN_STOPS[-1])
    assert interp.edge_time(interp.ALIGN_EDGES[-1] - 1, PERIOD) > first_step
    assert interp.edge_time(interp.UNTRIMMED, PERIOD) > last_step


def test_untrimmed_edge_and_the_next_hold_the_nominal_code():
    # level i rules edge first + i + 1, and the sweep is written with first = UNTRIMMED
    assert interp.SWEEP == interp.UNTRIMMED + 2


def test_sweep_codes_move_after_the_last_align_stop():
    levels = trimmed_levels(interp.HOLD)
    for k in range(1, interp.PHASES + 1):
        assert moves(k, levels, interp.UNTRIMMED)[0] > stop(interp.ALIGN_EDGES[-1], interp.ALIGN_STOPS[-1])


def test_chosen_codes_move_after_the_sweep_stop_and_rule_the_final_edge():
    levels = trimmed_levels(interp.HOLD)
    assert interp.UNTRIMMED + len(levels) == interp.FINAL
    sweep_stop = stop(interp.SWEEP + len(interp.OFFSETS), interp.SWEEP_STOP)
    for k in range(1, interp.PHASES + 1):
        assert moves(k, levels, interp.UNTRIMMED)[-1] > sweep_stop


def test_one_hold_cycle_fewer_would_move_a_code_before_the_sweep_stop():
    sweep_stop = stop(interp.SWEEP + len(interp.OFFSETS), interp.SWEEP_STOP)
    early = [moves(k, trimmed_levels(interp.HOLD - 1), interp.UNTRIMMED)[-1] for k in range(1, interp.PHASES + 1)]
    assert min(early) < sweep_stop


def test_moves_follow_their_tap_by_the_set_fraction():
    times = moves(1, [16, 17, 18], 5)
    expected = [interp.edge_time(5 + index, PERIOD) + 2 * PERIOD / 8 + 0.7 * PERIOD for index in range(2)]
    assert np.allclose(times, expected, atol=1e-15)
