import pytest

from pudvane.benches.latch_ramp import thresholds


def ramp(edges_up, edges_down, up_at, down_at):
    """Edges and inputs of a ramp from -6 to +6 mV and back, decisions with the given thresholds."""
    edges, inputs, decisions, high = [], [], [], False
    for k in range(edges_up):
        x = -6e-3 + 12e-3 * k / (edges_up - 1)
        high = high or x > up_at
        edges.append(k * 2e-9)
        inputs.append(x)
        decisions.append(high)
    for k in range(edges_down):
        x = 6e-3 - 12e-3 * k / (edges_down - 1)
        high = high and x > down_at
        edges.append((edges_up + k) * 2e-9)
        inputs.append(x)
        decisions.append(high)
    return edges, inputs, decisions, edges_up * 2e-9 - 1e-9


def test_a_latch_with_hysteresis_changes_later_on_each_way():
    edges, inputs, decisions, turn = ramp(41, 41, 0.5e-3, -0.5e-3)
    up, down = thresholds(edges, inputs, decisions, turn)
    assert up == pytest.approx(0.45e-3, abs=0.2e-3)
    assert down == pytest.approx(-0.45e-3, abs=0.2e-3)


def test_a_latch_that_never_turns_back_is_an_error():
    edges, inputs, decisions, turn = ramp(41, 41, 0.5e-3, -9e-3)
    with pytest.raises(ValueError):
        thresholds(edges, inputs, decisions, turn)
