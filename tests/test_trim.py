import pytest

from porspread import trim


def test_prediction_scales_range():
    # range at w = 8 is 4.0 ns, so 32 * 5 / 4 - 24 = 16, limited to 15
    assert trim.predict_word(4.0) == 15
    assert trim.predict_word(5.0) == 8
    assert trim.predict_word(6.4) == 1
    assert trim.predict_word(20.0) == 0


def test_prediction_needs_a_range():
    with pytest.raises(ValueError):
        trim.predict_word(0.0)
    with pytest.raises(ValueError):
        trim.predict_word(-5.0)


def test_candidates_stay_in_span():
    assert trim.candidates(0) == [0, 1]
    assert trim.candidates(15) == [14, 15]
    assert trim.candidates(7) == [6, 7, 8]


def test_choice_is_nearest_target_in_either_order():
    assert trim.choose({6: 4.93, 7: 5.08, 8: 5.3}) == 6
    assert trim.choose({8: 5.3, 7: 5.08, 6: 4.93}) == 6
    assert trim.choose({6: 4.8, 7: 5.02}) == 7


def test_choice_of_nothing_fails():
    with pytest.raises(ValueError):
        trim.choose({})
