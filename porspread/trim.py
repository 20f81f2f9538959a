"""Production trim of the spread depth."""

TARGET_NS = 5.0
FIXED_UNITS = 24
START_WORD = 8
WORDS = range(16)


def predict_word(range_at_start_ns):
    """Word that scales the range measured at the start word to the target.

    The range goes as (24 + w), so w* = 32 * 5.0 / R8 - 24, limited to the trim span.
    """
    if not range_at_start_ns > 0:
        raise ValueError("range at the start word must be positive")
    word = round((FIXED_UNITS + START_WORD) * TARGET_NS / range_at_start_ns - FIXED_UNITS)
    return min(max(word, WORDS[0]), WORDS[-1])


def candidates(predicted):
    """The predicted word and its neighbours inside the trim span."""
    return [w for w in (predicted - 1, predicted, predicted + 1) if w in WORDS]


def choose(ranges):
    """Word whose measured range lies nearest the target; ties go to the lower word."""
    if not ranges:
        raise ValueError("no measured word")
    return min(sorted(ranges), key=lambda word: abs(ranges[word] - TARGET_NS))
