"""Ripple-path score tests."""

import pytest

from vumaj import extract, ripple, scoring, sim

from plain import run as run_plain

ADDER = (("S", "A ^ B ^ CI"), ("CO", "(A & B) | (A & CI) | (B & CI)"))


def test_carry_stage_against_plain_deck(tmp_path):
    print("\nripple: FA_X1's middle carry stage against a plain deck written apart")
    netlists = extract.extract(["FA_X1", "sg13g2_inv_1"])
    assert extract.ports(netlists["FA_X1"], "FA_X1") == ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
    target = scoring.Target("FA_X1", (str(netlists["FA_X1"]),), ("A", "B", "CI"), ("S", "CO"), ADDER)
    result = ripple.score(target, sim.corner("typ_1p20V_25C"), netlists["sg13g2_inv_1"], tmp_path / "ripple")
    stage = next(entry for entry in result["chain"] if entry["name"] == "carry_A1_B0")["delays_ps"][0]

    # Run the plain deck with the kit and the extracted netlists filled in
    plain = run_plain("ripple_fa_plain.sp", tmp_path / "plain", "plain_stage", 1)[0] * 1e12
    print(f"  ripple bench {stage:.2f} ps, plain deck {plain:.2f} ps; carry stage score {result['carry_ps']:.2f} ps, "
          f"ripple path {result['delay_ps']:.1f} ps")
    assert abs(stage - plain) <= 0.01 * plain
    assert result["delay_ps"] == pytest.approx(result["first_carry_ps"] + 14 * result["carry_ps"] + result["sum_ps"])


@pytest.mark.parametrize("carry, words", [("A & B", "never follows"), ("!CI", "falls as CI rises")],
                         ids=["no_propagation", "inverting"])
def test_carry_that_does_not_propagate(carry, words):
    print(f"\nripple: a carry output CO = {carry}")
    target = scoring.Target("CASE", ("case.spice",), ("A", "B", "CI"), ("S", "CO"), (("S", "A ^ B ^ CI"), ("CO", carry)))
    with pytest.raises(scoring.ScoringError) as caught:
        ripple.propagate_states(target, "CI", "CO")
    print(f"  refused: {caught.value}")
    assert words in str(caught.value)
