import numpy as np
import pytest

from munodt import calibration
from munodt.calibration import calibrate

VDD = 0.7
NOISE_VOLTS = 0.3e-3  # about 0.1 fin at the replica node


def replica(target, noise=0.0, seed=1):
    """Comparator on a replica whose fins each have RCAL * target ohms: above VDD/2 beyond target fins."""
    rng = np.random.default_rng(seed)

    def above(fins):
        node = VDD * fins / (fins + target)
        return node + rng.normal(0.0, noise) > VDD / 2 if noise else node > VDD / 2
    return above


def stepped(before, after, at_decision, noise=NOISE_VOLTS, seed=3):
    """A replica whose target jumps from before to after at a given decision."""
    comparators = {"before": replica(before, noise, seed), "after": replica(after, noise, seed + 1)}
    decisions = [0]

    def above(fins):
        decisions[0] += 1
        return comparators["before" if decisions[0] <= at_decision else "after"](fins)
    return above


def test_known_answer_from_reset():
    # 32 -> 36 in four decisions, back to 35, then the alternation 35/36 is complete after six
    result = calibrate(replica(70.5))
    assert result.word == 71
    assert not result.timed_out
    assert result.time_ns == pytest.approx(6 * 4 / 0.75)
    assert [decision.count for decision in result.trace[:6]] == [33, 34, 35, 36, 35, 36]
    assert [decision.fins for decision in result.trace[:6]] == [64, 66, 68, 70, 72, 70]


def test_replica_never_gets_the_dither():
    result = calibrate(replica(51.3, NOISE_VOLTS), decisions_after_hold=200)
    assert all(decision.fins % 2 == 0 for decision in result.trace)


def flipped(decision, target):
    """The noisy comparator decided against the noiseless one."""
    return decision.above != (VDD * decision.fins / (decision.fins + target) > VDD / 2)


@pytest.mark.parametrize("fraction", [0.3, 1.7, 0.0])
@pytest.mark.parametrize("n", [20, 38, 55])
@pytest.mark.parametrize("opens", [0, 37, 101, 333])
def test_held_within_one_fin_and_left_only_on_noise(n, fraction, opens):
    # R2 of the design review asked for no "left" in 200 decisions here. V1's rule (left on the first repeated
    # direction while settled) supersedes it: a decision that the noise flips is a real departure from the
    # alternation and must raise left. Between two codes left can only fire within the window of four
    # decisions after a flipped one (two flips can settle the loop on a neighbouring pair, which the next
    # correct decision then leaves). On a code the comparator is a coin toss at count n: the loop is settled
    # half the time, and from there every other decision is a toss that repeats with probability 1/2, so
    # left fires on about one decision in eight.
    target = 2 * n + fraction
    result = calibrate(replica(target, NOISE_VOLTS, seed=n + opens), idle_window=lambda clock: clock >= opens,
                       decisions_after_hold=200)
    assert not result.timed_out
    assert abs(result.word - target) <= 1.0
    assert result.word % 2 == 1
    held_clock = round(result.time_ns * 0.75)
    assert held_clock >= opens
    after = [decision for decision in result.trace if decision.clock > held_clock]
    assert len(after) >= 200
    lefts = [decision for decision in result.trace if decision.left]
    if fraction:
        for decision in lefts:
            window = result.trace[max(decision.index - 3, 0):decision.index + 1]
            assert any(flipped(earlier, target) for earlier in window)
    else:
        share = sum(decision.left for decision in after) / len(after)
        assert 0.05 < share < 0.25
        assert {decision.word for decision in result.trace} <= {2 * n - 1, 2 * n + 1, None}


def test_no_left_between_codes_without_noise():
    for target in (2 * 38 + 0.3, 2 * 38 + 1.7):
        result = calibrate(replica(target), decisions_after_hold=200)
        assert not any(decision.left for decision in result.trace)
        first = next(decision.index for decision in result.trace if decision.settled)
        assert all(decision.settled for decision in result.trace[first:])


@pytest.mark.parametrize("phase", [0, 1, 2, 3, 5, 11])
def test_short_idle_window_at_each_phase(phase):
    # window open one clock in sixteen: the load waits for it, whatever its phase against the decisions
    target = 2 * 44 + 1.7
    result = calibrate(replica(target, NOISE_VOLTS, seed=phase), idle_window=lambda clock: clock % 16 == phase)
    assert abs(result.word - target) <= 1.0
    assert round(result.time_ns * 0.75) % 16 == phase


def test_settles_well_inside_a_microsecond_from_either_end():
    for target in (2 * 2 + 0.5, 2 * 61 + 0.5):
        result = calibrate(replica(target))
        assert result.time_ns < 250


@pytest.mark.parametrize("after", [2 * 47 + 0.5, 2 * 25 + 0.5])
def test_step_raises_left_in_the_decision_that_leaves(after):
    # the first decision that repeats the previous direction is the one whose count leaves {n, n+1}
    before = 2 * 36 + 1.3
    first = calibrate(replica(before, NOISE_VOLTS, seed=3), decisions_after_hold=40)
    n = (first.word - 1) // 2
    at = len(first.trace)

    result = calibrate(stepped(before, after, at), decisions_after_hold=40 + 30)
    leaving = next(decision for decision in result.trace[at:] if decision.count not in {n, n + 1})
    assert [decision.index for decision in result.trace if decision.left] == [leaving.index]
    previous = result.trace[leaving.index - 1]
    assert previous.above == leaving.above and previous.settled
    assert not leaving.settled and leaving.word is None
    assert all(decision.settled for decision in result.trace[at - 10:leaving.index])


def test_left_once_then_settles_again_at_the_new_code():
    before, after = 2 * 36 + 1.3, 2 * 40 + 0.5
    first = calibrate(replica(before), decisions_after_hold=20)
    result = calibrate(stepped(before, after, len(first.trace), noise=0.0), decisions_after_hold=60)
    assert sum(decision.left for decision in result.trace) == 1
    assert result.trace[-1].settled and result.trace[-1].word == 81


def test_replay_matches_the_loop():
    result = calibrate(replica(2 * 45, NOISE_VOLTS, seed=7), decisions_after_hold=100)
    replayed = calibration.replay([decision.above for decision in result.trace])
    assert replayed == [(d.count, d.settled, d.left, d.word) for d in result.trace]


def test_start_count_of_a_recalibration():
    result = calibrate(replica(2 * 52 + 1.0), start_count=52)
    assert result.trace[0].fins == 104
    assert result.word == 105
    assert len(result.trace) == 4


def test_process_curves_cross_half_vdd_at_their_held_codes():
    for corner, code in calibration.HELD_CODES.items():
        node = calibration.process_curve(corner, VDD)
        assert node[code - 1] < VDD / 2 < node[code + 1]
        assert calibrate(calibration.noiseless_above(node, VDD)).word == code
    # a 100 ohm reference needs twice the fins: out of reach at tt
    assert calibration.process_curve("tt", VDD, 100.0)[127] < VDD / 2


@pytest.mark.parametrize("target", [130.0, 126.5, 0.6])
def test_unreachable_reference_times_out(target):
    # 130 and 126.5 fins: reference too low; 0.6 fin: too high
    result = calibrate(replica(target, NOISE_VOLTS))
    assert result.timed_out
    assert result.word is None and result.time_ns is None
    assert not any(decision.settled for decision in result.trace)
    assert result.trace[-1].clock == calibration.TIMEOUT_CLOCKS


def test_rail_pair_never_settles():
    # 62/63 would alternate, but a window touching count 63 is never settled
    result = calibrate(replica(2 * 62 + 1.0))
    assert result.timed_out
    assert {decision.count for decision in result.trace[-8:]} == {62, 63}


def test_shorter_timeout():
    result = calibrate(replica(200.0), timeout_clocks=400)
    assert result.timed_out and len(result.trace) == 100
