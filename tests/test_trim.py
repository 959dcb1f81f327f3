import pytest

from hyalinecharge import trim

UNIT = 10e-15


def converter(cap_scale, errors):
    """Charge per count of a converter whose unit is off by cap_scale and whose
    code-dependent errors (fractions) are given per code."""
    calls = []

    def measure(code):
        calls.append(code)
        return (trim.BASE_UNITS + code) * UNIT * cap_scale * (1 + errors.get(code, 0.0))
    return measure, calls


def best_code(measure):
    return min(trim.CODES, key=lambda c: abs(measure(c) - trim.TARGET))


@pytest.mark.parametrize("cap_scale", [1.10, 0.90, 1.0])
@pytest.mark.parametrize("sign", [+1, -1])
def test_picks_the_best_code(cap_scale, sign):
    plain, _ = converter(cap_scale, {})
    predicted = trim.predict(16, plain(16))
    # +-0.25 % on the predicted code and its neighbours, in both orders
    errors = {predicted: sign * 0.0025, predicted + 1: -sign * 0.0025,
              predicted - 1: -sign * 0.0025}
    measure, calls = converter(cap_scale, errors)
    result = trim.choose(measure)
    reference, _ = converter(cap_scale, errors)
    assert result.code == best_code(reference)
    assert len(set(calls)) <= 3


def test_cap_wcs_needs_a_low_code():
    measure, _ = converter(1.0 + 0.96 / 10, {})
    result = trim.choose(measure)
    assert result.code == 7 or result.code == 8
    assert abs(result.error_pct) < 0.6


def test_error_sign():
    measure, _ = converter(1.0, {16: 0.01})
    result = trim.choose(measure)
    assert result.code in (15, 16)
    assert result.error_pct == pytest.approx(100 * (result.charge / 1e-12 - 1))


def test_prediction_is_clipped():
    assert trim.predict(16, 0.5e-12) == 31
    assert trim.predict(16, 2e-12) == 0
    with pytest.raises(ValueError):
        trim.predict(16, 0.0)
    with pytest.raises(ValueError):
        trim.predict(16, float("nan"))


def test_bench_deck_takes_the_parameters(monkeypatch):
    from hyalinecharge import trim_bench
    deck = trim_bench.body({"code": 5, "i_high": 2.25e-6})
    assert ".param code=5\n" in deck + "\n"
    assert "i_high=2.25e-06" in deck
    assert ".control" not in deck and "$ROOT" not in deck
    assert trim_bench.transient(14e-6).startswith("tran 1n 1.4e-05")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.environment()


def test_neighbour_left_out_only_when_it_cannot_win():
    # the predicted code lands 0.1 % high: even 0.25 % off each way, code 15 stays 0.5 %
    # or more away, so one run does
    measure, calls = converter(1.0, {16: 0.001})
    result = trim.choose(measure)
    assert result.code == 16 and calls == [16]

    # 0.4 % high: code 15 could come within 0.4 % with the tolerance, so it is measured
    measure, calls = converter(1.0, {16: 0.004})
    result = trim.choose(measure)
    assert sorted(set(calls)) == [15, 16]
    assert result.code == 16

    # the same, the other sign, and a neighbour whose own error makes it the better code
    measure, calls = converter(1.0, {16: -0.004, 17: -0.0095})
    result = trim.choose(measure)
    assert sorted(set(calls)) == [16, 17]
    assert result.code == 17


def test_neighbour_rule_with_unequal_charges_in_both_orders():
    assert not trim.neighbour_can_win(16, 1.001e-12, 15)
    assert trim.neighbour_can_win(16, 1.004e-12, 15)
    assert not trim.neighbour_can_win(16, 0.999e-12, 17)
    assert trim.neighbour_can_win(16, 0.996e-12, 17)
