import pytest

from bodweigh import reference

# input pair of 8 units per side on an 8-unit tail; slices of 2, 2, 4 and 8 units steered to the output
STEERED = {0.25: (2, 2), 0.5: (4, 4), 1: (8, 8), 2: (16, 16)}
TAIL_ONLY = {0.25: (16, 2), 0.5: (16, 4), 1: (16, 8), 2: (16, 16)}


def test_steered_cell_is_linear_at_every_weight():
    verdicts = reference.weighting_cell(40e-6, 0.625e-6, 8, STEERED)
    for weight, verdict in verdicts.items():
        assert verdict["linear"]
        assert verdict["gain"] == pytest.approx(weight)


def test_tail_only_switching_is_nonlinear():
    verdicts = reference.weighting_cell(40e-6, 0.625e-6, 8, TAIL_ONLY)
    assert [weight for weight, verdict in verdicts.items() if not verdict["linear"]] == [0.25, 0.5, 1]


def test_mirror_reference_terms():
    first = reference.single_transistor(100e-6, 0.5)
    second = reference.single_transistor(200e-6, 0.5)
    verdict = reference.current_mode(first, second)
    assert verdict["linear"] and verdict["gain"] == pytest.approx(2.0)
    assert first["I"] == pytest.approx(100e-6 * 0.25 / 2)


@pytest.mark.parametrize("shift", [1.0101, 0.9899])
def test_verdict_just_past_one_percent_both_senses(shift):
    first = reference.single_transistor(100e-6, 0.5)
    second = reference.single_transistor(200e-6, 0.5 * shift)
    assert not reference.current_mode(first, second)["linear"]


def test_verdict_just_inside_one_percent():
    first = reference.single_transistor(100e-6, 0.5)
    assert reference.current_mode(first, reference.single_transistor(200e-6, 0.5 * 1.0099))["linear"]
