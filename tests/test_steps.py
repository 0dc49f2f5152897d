import numpy as np
import pytest

from tiltrim import clock, steps

VDD = 1.2
SLOPE = 0.3 / 27e-6


def waveform(ramps, reset=150e-9, top=0.306, first=1e-6):
    """RST pulses and a linear RAMP from 0 after each one, ramps holding each ramp's time to 0.3 V."""
    time, ramp, rst = [0.0], [0.0], [0.0]
    now = first
    for duration in list(ramps) + [None]:
        # the run stops inside the reset after the last ramp
        edges = ((now, ramp[-1], 0.0), (now + 1e-9, ramp[-1], VDD), (now + 20e-9, 0.0, VDD),
                 (now + reset / 2, 0.0, VDD))
        if duration is not None:
            edges += ((now + reset, 0.0, VDD), (now + reset + 1e-9, 0.0, 0.0))
        for t, r, v in edges:
            time.append(t)
            ramp.append(r)
            rst.append(v)
        if duration is None:
            break
        now += reset + 1e-9
        slope = 0.3 / duration
        stop = now + top / slope
        for t in np.linspace(now, stop, 50)[1:]:
            time.append(t)
            ramp.append(slope * (t - now))
            rst.append(0.0)
        now = stop
    return np.array(time), np.array(ramp), np.array(rst)


def test_ramp_times_of_known_ramps():
    known = [27.1e-6, 27.3e-6, 26.9e-6]
    times, residuals = steps.ramp_times(*waveform(known), VDD, 3)
    assert times == pytest.approx(np.array(known) + 0.5e-9, abs=1e-12)
    assert residuals == pytest.approx(0.0, abs=1e-12)


def test_halved_time_halves_the_ramp_times():
    known = [27.1e-6, 27.3e-6]
    time, ramp, rst = waveform(known)
    times, _ = steps.ramp_times(time / 2, ramp, rst, VDD, 2)
    assert times == pytest.approx((np.array(known) + 0.5e-9) / 2, rel=1e-9)


def test_swapped_reset_edge_fails():
    time, ramp, rst = waveform([27.1e-6, 27.3e-6])
    with pytest.raises(steps.StepError):
        steps.ramp_times(time, ramp, VDD - rst, VDD, 2)


def test_ramp_short_of_vref_fails():
    time, ramp, rst = waveform([27.1e-6, 27.3e-6], top=0.29)
    with pytest.raises(steps.StepError):
        steps.ramp_times(time, ramp, rst, VDD, 2)


def test_ramp_past_its_limit_fails():
    time, ramp, rst = waveform([27.1e-6, 27.3e-6], top=0.34)
    with pytest.raises(steps.StepError):
        steps.ramp_times(time, ramp, rst, VDD, 2)


def test_wrong_count_of_resets_fails():
    time, ramp, rst = waveform([27.1e-6, 27.3e-6])
    with pytest.raises(steps.StepError):
        steps.ramp_times(time, ramp, rst, VDD, 3)


def test_garbled_waveform_fails():
    time, ramp, rst = waveform([27.1e-6])
    with pytest.raises(clock.MeasureError):
        steps.ramp_times(time, ramp[:-3], rst, VDD, 1)


def test_steps_are_read_within_one_run():
    readings = [{(0, 3): 27.0, (0, 4): 27.1}, {(0, 4): 27.2, (0, 5): 27.3}]
    found = steps.steps(readings, [((0, 3), (0, 4)), ((0, 4), (0, 5))])
    assert found[((0, 3), (0, 4))] == pytest.approx(100 * (27.1 / 27.0 - 1))
    assert found[((0, 4), (0, 5))] == pytest.approx(100 * (27.3 / 27.2 - 1))


def test_pair_split_over_two_runs_fails():
    with pytest.raises(steps.StepError):
        steps.steps([{(0, 3): 27.0}, {(0, 4): 27.1}], [((0, 3), (0, 4))])


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_in_both_orders(order):
    found = {((0, 3), (0, 4)): 0.37, ((0, 4), (0, 5)): -0.41 * order, ((0, 127), (1, 0)): -2.5}
    assert steps.largest(found) == pytest.approx(0.41)
    swapped = dict(reversed(list(found.items())))
    assert steps.largest(swapped) == pytest.approx(0.41)


def test_gap_counts_only_where_windows_part():
    assert steps.largest({((0, 3), (0, 4)): 0.3, ((0, 127), (1, 0)): -2.5}) == pytest.approx(0.3)
    assert steps.largest({((0, 3), (0, 4)): 0.3, ((0, 127), (1, 0)): 0.6}) == pytest.approx(0.6)


def test_no_step_fails():
    with pytest.raises(steps.StepError):
        steps.largest({})


def test_schedule_settles_where_a_bit_turns_off():
    plan = steps.schedule([(0, 62), (0, 63), (0, 64), (1, 0)])
    assert [(ramp.code, ramp.read) for ramp in plan] == [
        ((0, 62), False), ((0, 62), True), ((0, 63), True), ((0, 64), False), ((0, 64), True),
        ((1, 0), False), ((1, 0), True)]


def test_repeated_ramp_gives_a_settling_figure():
    plan = steps.with_repeats(steps.schedule([(0, 63), (0, 64)]), [(0, 64)])
    times = [1.0, 2.0, 3.0, 4.0, 4.4]
    read, settle = steps.readings(plan, times)
    assert read == {(0, 63): 2.0, (0, 64): 4.0}
    assert settle == pytest.approx([10.0])


def test_every_pair_is_in_one_run():
    codes = [set(run) for run in steps.runs()]
    for first, second in steps.pairs():
        assert any(first in run and second in run for run in codes)
    assert ((0, 63), (0, 64)) in steps.pairs() and ((0, 3), (0, 4)) in steps.pairs()


@pytest.mark.parametrize("order", [1, -1])
def test_largest_carry_in_both_orders(order):
    found = {((0, 63), (0, 64)): 0.34 * order, ((3, 31), (3, 32)): -0.21, ((0, 2), (0, 3)): 0.39,
             ((0, 127), (1, 0)): 0.5}
    assert steps.largest_carry(found) == pytest.approx(0.34)
    assert steps.largest_carry(dict(reversed(list(found.items())))) == pytest.approx(0.34)


def test_no_carry_fails():
    with pytest.raises(steps.StepError):
        steps.largest_carry({((0, 2), (0, 3)): 0.39})
