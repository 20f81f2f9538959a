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


def candidates(predicted):
    """The predicted word and both its neighbours inside the trim span, as the search
    measured them before it took only the neighbour on the target's side."""
    return [w for w in (predicted - 1, predicted, predicted + 1) if w in trim.WORDS]


def test_candidates_stay_in_span():
    assert candidates(0) == [0, 1]
    assert candidates(15) == [14, 15]
    assert candidates(7) == [6, 7, 8]


def test_choice_is_nearest_target_in_either_order():
    assert trim.choose({6: 4.93, 7: 5.08, 8: 5.3}) == 6
    assert trim.choose({8: 5.3, 7: 5.08, 6: 4.93}) == 6
    assert trim.choose({6: 4.8, 7: 5.02}) == 7


def test_choice_of_nothing_fails():
    with pytest.raises(ValueError):
        trim.choose({})


def test_neighbour_lies_on_the_target_side():
    assert trim.toward_target(7, 4.94) == 8
    assert trim.toward_target(7, 5.10) == 6
    assert trim.toward_target(15, 4.90) is None
    assert trim.toward_target(0, 5.20) is None


def rising_table(first, steps):
    """Ranges of words 0 to 15 that start at `first` ns and grow by the given steps."""
    ranges = [first]
    for index in range(15):
        ranges.append(ranges[-1] + steps[index % len(steps)])
    return ranges


@pytest.mark.parametrize("first, steps", [
    (4.0, [0.13, 0.19]), (4.3, [0.05]), (3.2, [0.22, 0.09, 0.15]), (5.1, [0.02, 0.2]), (2.0, [0.1])])
def test_search_picks_as_a_search_of_both_neighbours(first, steps):
    table = rising_table(first, steps)
    measured = []

    def measure(word):
        measured.append(word)
        return table[word]

    word, ranges = trim.search(measure)
    predicted = trim.predict_word(table[trim.START_WORD])
    both = {w: table[w] for w in [trim.START_WORD] + candidates(predicted)}
    assert word == trim.choose(both)
    assert ranges == {w: table[w] for w in measured}
    assert len(measured) == len(set(measured)) <= 3


def test_search_measures_two_words_when_the_start_word_is_a_neighbour():
    # word 8 reads 5.1265 ns, so word 7 is predicted; it reads short, and 8 is its upper neighbour
    table = {6: 4.8086, 7: 4.9391, 8: 5.1265}
    measured = []

    def measure(word):
        measured.append(word)
        return table[word]

    assert trim.search(measure) == (7, {8: 5.1265, 7: 4.9391})
    assert measured == [8, 7]
