import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import hamming  # noqa: E402


def test_known_distance():
    # 3 of 8 bits differ
    assert hamming.distance("11110000", "11100011") == pytest.approx(3 / 8)
    assert hamming.flipped_pct("11110000", "11100011") == pytest.approx(37.5)


def test_distance_is_not_doubled_or_halved():
    assert hamming.flipped_pct("0000", "0001") == pytest.approx(25.0)
    assert hamming.flipped_pct("0000", "1111") == pytest.approx(100.0)
    assert hamming.flipped_pct("1010", "1010") == 0.0


def test_ones_share_counts_ones_not_zeros():
    assert hamming.ones_pct("1000") == pytest.approx(25.0)
    assert hamming.ones_pct("0111") == pytest.approx(75.0)


def test_words_put_bit_zero_first():
    assert hamming.from_words([0x0001], width=4) == (1, 0, 0, 0)
    assert hamming.from_words([0x8, 0x1], width=4) == (0, 0, 0, 1, 1, 0, 0, 0)


def test_worst_in_both_orders():
    reference = "00000000"
    first = {"cold": "00000001", "hot": "00000111"}
    second = {"hot": "00000111", "cold": "00000001"}
    assert hamming.worst_flip(reference, first) == ("hot", pytest.approx(37.5))
    assert hamming.worst_flip(reference, second) == ("hot", pytest.approx(37.5))


def test_worst_tie_is_order_free():
    reference = "0000"
    assert hamming.worst_flip(reference, {"b": "0001", "a": "1000"})[0] == "a"
    assert hamming.worst_flip(reference, {"a": "1000", "b": "0001"})[0] == "a"


@pytest.mark.parametrize("bad", ["", "   ", "01x1", "0122", "0x1f"])
def test_garbled_response_fails(bad):
    with pytest.raises(ValueError):
        hamming.bits(bad)


def test_missing_inputs_fail():
    with pytest.raises(ValueError):
        hamming.distance("0101", "010")
    with pytest.raises(ValueError):
        hamming.worst_flip("0101", {})
    with pytest.raises(TypeError):
        hamming.bits(None)
    with pytest.raises(ValueError):
        hamming.from_words([0x1_0000])
