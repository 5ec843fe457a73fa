import pytest

from becora import model


@pytest.mark.parametrize("centre, alias", [(100e6, 100e6), (150e6, 50e6), (130e6, 10e6), (60e6, 180e6), (90e6, 130e6)])
def test_third_harmonic_alias_at_the_tap_rate(centre, alias):
    assert model.h3_alias(centre) == pytest.approx(alias)


@pytest.mark.parametrize("centre, guard, folds", [
    (100e6, 50e6, True),     # onto the centre itself
    (90e6, 50e6, True),      # 130 MHz, 40 MHz from the centre
    (150e6, 50e6, False),
    (30e6, 50e6, False),     # 90 MHz, 60 MHz away
    (10e6, 50e6, True),      # 30 MHz lies inside the guard band
    (120e6, 50e6, False),
])
def test_third_harmonic_folds_inside_the_guard_band(centre, guard, folds):
    assert model.h3_folds(centre, guard) is folds


def test_third_harmonic_figures_split_in_either_order():
    results = {
        "bp100": {"h3_dbc": -8.0, "h3_folds": True},
        "bp60": {"h3_dbc": -44.0, "h3_folds": False},
        "bp150": {"h3_dbc": -35.5, "h3_folds": False},
        "bp90": {"h3_dbc": -48.0, "h3_folds": True},
        "lowpass": {},
    }
    assert model.h3_figures(results) == (-35.5, -8.0)
    assert model.h3_figures(dict(reversed(list(results.items())))) == (-35.5, -8.0)


def test_third_harmonic_figures_need_both_kinds():
    with pytest.raises(model.ModelError, match="both kinds"):
        model.h3_figures({"bp60": {"h3_dbc": -44.0, "h3_folds": False}, "lowpass": {}})
