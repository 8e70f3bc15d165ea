import pytest

from qtank import decks


def test_supply_ramp_drives_supply_and_reference_from_zero():
    text = decks.supply(1.2, ramp=100e-9)
    assert "vsup vsrc 0 dc 0 pwl(0 0 1e-07 1.2)" in text
    assert "iref 0 irefpin dc 0 pwl(0 0 1e-07 50u)" in text


def test_supply_without_ramp_is_steady():
    text = decks.supply(1.2)
    assert "pwl" not in text
    assert "iref 0 irefpin 50u" in text


def test_supply_tone_and_ramp_are_refused_together():
    with pytest.raises(ValueError):
        decks.supply(1.2, tone_vpp=0.02, ramp=100e-9)


def test_later_start_moves_the_whole_schedule():
    early = decks.Schedule()
    late = decks.Schedule(start=early.start + 500e-9)
    assert late.done_by - early.done_by == pytest.approx(500e-9)
    assert late.idle_end - early.idle_end == pytest.approx(500e-9)
