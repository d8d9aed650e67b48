"""Fractional Hamming distance, flipped-bit share and share of ones for PUF responses."""

import sys


def bits(text):
    """A response as a tuple of 0/1 from a string of '0' and '1' (white space and '_' are ignored)."""
    if not isinstance(text, str):
        raise TypeError(f"a response is a string of 0 and 1, not {type(text).__name__}")
    cleaned = "".join(text.split()).replace("_", "")
    if not cleaned:
        raise ValueError("empty response")
    if set(cleaned) - {"0", "1"}:
        raise ValueError(f"response holds characters other than 0 and 1: {sorted(set(cleaned) - {'0', '1'})}")
    return tuple(int(bit) for bit in cleaned)


def from_words(words, width=16):
    """A response from row words (integers, bit 0 first in each row), as bits() gives it."""
    if not words:
        raise ValueError("no words")
    out = []
    for word in words:
        if not isinstance(word, int) or word < 0 or word >= 1 << width:
            raise ValueError(f"word {word!r} is not a {width}-bit value")
        out.extend((word >> bit) & 1 for bit in range(width))
    return tuple(out)


def distance(first, second):
    """Fractional Hamming distance between two responses of the same length, 0 to 1."""
    a, b = _response(first), _response(second)
    if len(a) != len(b):
        raise ValueError(f"responses differ in length: {len(a)} and {len(b)} bits")
    return sum(x != y for x, y in zip(a, b)) / len(a)


def flipped_pct(reference, other):
    """Share of bits of other that differ from the reference, in percent."""
    return 100.0 * distance(reference, other)


def ones_pct(response):
    """Share of ones in a response, in percent."""
    values = _response(response)
    return 100.0 * sum(values) / len(values)


def worst_flip(reference, others):
    """The condition whose response differs most from the reference: (name, percent).

    others maps a condition's name to its response. Ties go to the first name in sorted order, so
    the answer does not depend on the order the conditions were given in.
    """
    if not others:
        raise ValueError("no responses to compare")
    scored = [(flipped_pct(reference, response), name) for name, response in others.items()]
    best = max(score for score, _ in scored)
    return min(name for score, name in scored if score == best), best


def _response(value):
    if isinstance(value, str):
        return bits(value)
    values = tuple(value)
    if not values or set(values) - {0, 1}:
        raise ValueError("a response is a non-empty sequence of 0 and 1")
    return values


def main(argv):
    """hamming.py REF OTHER...: prints the flipped share of each OTHER against REF and the ones share of REF."""
    if len(argv) < 3:
        print("usage: hamming.py REFERENCE OTHER...", file=sys.stderr)
        return 2
    reference = bits(argv[1])
    for index, other in enumerate(argv[2:]):
        print(f"flip_pct_{index} = {flipped_pct(reference, other):.4f}")
    print(f"ones_pct = {ones_pct(reference):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
