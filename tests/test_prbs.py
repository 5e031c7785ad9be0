"""Tests of wendqs.prbs: PRBS7 and the lane's bit, byte and word orders."""
import pytest

from wendqs.prbs import (PERIOD, bits_from_bytes, bits_from_words, bytes_from_bits,
                         is_prbs7, prbs7, words_from_bits)

# b[n] = b[n-6] ^ b[n-7] with b[-7..-1] = 1 (seed 0x7f), worked by hand:
# b0..b5 = 1^1 = 0; b6 = b0^b-1 = 1; b7..b11 = 0 (b1^b0 ... b5^b4);
# b12 = b6^b5 = 1; b13 = b7^b6 = 1; b14 = b8^b7 = 0; b15 = b9^b8 = 0.
FIRST16 = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def cyclic_shift(seq, ref):
    """The shift k with seq == ref rotated left by k, or None."""
    n = len(ref)
    for k in range(n):
        if ref[k:] + ref[:k] == seq:
            return k
    return None


def test_first_16_bits():
    assert prbs7(16) == FIRST16


def test_period_is_127_and_no_shorter():
    s = prbs7(3 * PERIOD)
    assert PERIOD == 127
    assert s[:127] == s[127:254] == s[254:]
    for p in range(1, 127):
        assert s[p:p + 127] != s[:127], f"repeats after {p} bits"


def test_64_ones_and_63_zeros():
    s = prbs7(127)
    assert sum(s) == 64
    assert s.count(0) == 63


def test_longest_runs_are_7_ones_and_6_zeros():
    s = prbs7(127)
    ring = s + s
    runs = {0: 0, 1: 0}
    k = 0
    while k < 127:
        j = k
        while j < k + 127 and ring[j] == ring[k]:
            j += 1
        runs[ring[k]] = max(runs[ring[k]], j - k)
        k = j
    assert runs == {0: 6, 1: 7}


def test_seed_is_the_last_seven_bits_newest_at_bit_0():
    s = prbs7(40)
    last7 = s[:7]
    seed = sum(last7[6 - i] << i for i in range(7))
    assert prbs7(33, seed=seed) == s[7:]


def test_each_sampler_stream_is_a_shifted_prbs7():
    s = prbs7(2 * PERIOD)
    ref = prbs7(PERIOD)
    s0, s1 = s[0::2], s[1::2]  # S0 takes the even bits, S1 the odd ones
    k0, k1 = cyclic_shift(s0, ref), cyclic_shift(s1, ref)
    assert k0 is not None and k1 is not None
    assert k0 != k1
    assert is_prbs7(s0 + s0) and is_prbs7(s1 + s1)


def test_is_prbs7_flags_one_wrong_bit_and_all_zero():
    s = prbs7(60)
    assert is_prbs7(s)
    s[30] ^= 1
    assert not is_prbs7(s)
    assert not is_prbs7([0] * 20)
    with pytest.raises(ValueError):
        is_prbs7([1] * 7)


def test_bytes_d0_first_and_back():
    bits = [1, 0, 0, 0, 0, 0, 0, 0] + [0, 0, 0, 0, 0, 0, 0, 1]
    byts = bytes_from_bits(bits)
    assert byts == [[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 1]]
    assert bits_from_bytes(byts) == bits
    s = prbs7(8 * 32)
    assert bits_from_bytes(bytes_from_bits(s)) == s


def test_word_bit0_first_byte0_is_bits_0_to_7():
    bits = [1, 0, 0, 0, 0, 0, 0, 0] + [0, 0, 0, 0, 0, 0, 0, 1]
    assert words_from_bits(bits) == [0x8001]
    assert bits_from_words([0x8001]) == bits
    assert bytes_from_bits(bits_from_words([0x00FF])) == [[1] * 8, [0] * 8]
    s = prbs7(16 * 20)
    assert bits_from_words(words_from_bits(s)) == s


@pytest.mark.parametrize("call", [
    lambda: prbs7(10, seed=0),
    lambda: prbs7(10, seed=0x80),
    lambda: prbs7(-1),
    lambda: bytes_from_bits([0] * 9),
    lambda: bytes_from_bits([0, 1, 2, 0, 0, 0, 0, 0]),
    lambda: bits_from_bytes([[0] * 7]),
    lambda: words_from_bits([0] * 15),
    lambda: bits_from_words([0x10000]),
])
def test_bad_input_raises(call):
    with pytest.raises((ValueError, TypeError)):
        call()
