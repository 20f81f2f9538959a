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


def toward_target(word, range_ns):
    """The neighbour of `word` on the target's side, or None at the end of the span.

    The range grows with the word, so a word that reads short of the target can only be
    beaten by the word above it, and one that reads long by the word below.
    """
    neighbour = word + 1 if range_ns < TARGET_NS else word - 1
    return neighbour if neighbour in WORDS else None


def search(measure):
    """The production trim: range at the start word, the predicted word, and the predicted
    word's neighbour on the target's side; the word nearest the target wins.

    `measure(word)` returns the range in ns. Because the range grows with the word, the
    neighbour on the far side can never be nearer, so this picks the same word as measuring
    both neighbours, with one word fewer. Returns (chosen word, dict of word to range).
    """
    ranges = {START_WORD: measure(START_WORD)}
    predicted = predict_word(ranges[START_WORD])
    if predicted not in ranges:
        ranges[predicted] = measure(predicted)
    neighbour = toward_target(predicted, ranges[predicted])
    if neighbour is not None and neighbour not in ranges:
        ranges[neighbour] = measure(neighbour)
    return choose(ranges), ranges


def choose(ranges):
    """Word whose measured range lies nearest the target; ties go to the lower word."""
    if not ranges:
        raise ValueError("no measured word")
    return min(sorted(ranges), key=lambda word: abs(ranges[word] - TARGET_NS))
