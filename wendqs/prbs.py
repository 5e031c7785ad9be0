"""PRBS7 and the lane's bit, byte and word orders.

PRBS7 here is the Fibonacci LFSR of x^7 + x^6 + 1 that the RTL generator
implements:

    state s[6:0], seed 0x7f (all ones)
    each bit:  b = s[6] ^ s[5]          (the bit sent)
               s = {s[5:0], b}          (shift left, b enters at s[0])

so the bits obey b[n] = b[n-6] ^ b[n-7], and the state is always the last
seven bits sent (s[0] the newest).  A self-synchronising checker therefore
loads the seven bits it received and predicts the next one with the same
recurrence.  The seed gives the seven bits before b[0]: seed bit 0 is b[-1],
seed bit 6 is b[-7].  From the all-ones seed the sequence starts

    0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 ...      (b[0] first)

and repeats every 127 bits with 64 ones and 63 zeros.

Order on the wire (the lane's convention, also the RTL's):
  - a TX word is 16 bits, bit 0 sent first;
  - gearbox_tx splits it into byte 0 = word bits 0..7 and byte 1 = bits 8..15,
    byte 0 first;
  - the serialiser's d0 is sent first, so a byte is a list [d0, ..., d7] in
    time order, and the bit stream is byte 0's d0..d7, then byte 1's, ...
The RX side is the mirror: deser q0 is the earliest of its eight bits.
Every second bit of the stream goes to one sampler (S0 the even bits when S0
takes the first); because 127 is odd, each decimated stream is again PRBS7
(a shifted copy), which is what lets each sampler have its own checker.
"""
from __future__ import annotations

import numbers
from collections.abc import Iterable, Sequence

PERIOD = 127
ORDER = 7
TAPS = (6, 7)  # b[n] = b[n-6] ^ b[n-7]


def _check_count(n: int, name: str = "n") -> int:
    if isinstance(n, bool) or not isinstance(n, int):
        raise TypeError(f"{name} must be an int, got {type(n).__name__}")
    if n < 0:
        raise ValueError(f"{name} must be >= 0, got {n}")
    return n


def _check_bits(bits: Iterable[int], name: str = "bits") -> list[int]:
    """Return bits as a list of 0/1 ints; anything else (2, 0.5, True, '1') raises."""
    out = []
    for i, b in enumerate(bits):
        if isinstance(b, bool) or not isinstance(b, numbers.Integral) or b not in (0, 1):
            raise ValueError(f"{name}[{i}] = {b!r} is not a bit (0 or 1)")
        out.append(int(b))
    return out


def prbs7(n: int, seed: int = 0x7F) -> list[int]:
    """The first n bits of PRBS7 (x^7 + x^6 + 1) from the given 7-bit seed.

    seed holds the seven bits before the first one out (bit 0 the newest,
    bit 6 the oldest); it must be non-zero (the all-zero state locks up).
    Returns a list of 0/1 ints, the first element sent first.
    """
    _check_count(n)
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise TypeError(f"seed must be an int, got {type(seed).__name__}")
    if not 0 < seed < (1 << ORDER):
        raise ValueError(f"seed must be a non-zero 7-bit value, got {seed:#x}")
    s = seed
    out = []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


def is_prbs7(bits: Sequence[int]) -> bool:
    """True when every bit from the eighth on obeys b[n] = b[n-6] ^ b[n-7].

    This is what a self-synchronising checker tests: any shifted copy of the
    sequence passes, and a stream of at least 8 bits that is not all zero and
    passes is a PRBS7 segment.  Fewer than 8 bits can't be checked: raises.
    """
    b = _check_bits(bits)
    if len(b) < ORDER + 1:
        raise ValueError(f"need at least {ORDER + 1} bits to check the recurrence, got {len(b)}")
    if not any(b):
        return False
    return all(b[n] == b[n - 6] ^ b[n - 7] for n in range(ORDER, len(b)))


def bytes_from_bits(bits: Sequence[int]) -> list[list[int]]:
    """Split a bit stream (time order) into bytes [d0, ..., d7], d0 sent first.

    The length must be a whole number of bytes.
    """
    b = _check_bits(bits)
    if len(b) % 8:
        raise ValueError(f"{len(b)} bits is not a whole number of bytes")
    return [b[i:i + 8] for i in range(0, len(b), 8)]


def bits_from_bytes(byts: Iterable[Sequence[int]]) -> list[int]:
    """The inverse of bytes_from_bits: concatenate bytes [d0..d7] in time order."""
    out: list[int] = []
    for k, byte in enumerate(byts):
        byte = _check_bits(byte, f"byte {k}")
        if len(byte) != 8:
            raise ValueError(f"byte {k} has {len(byte)} bits, not 8")
        out.extend(byte)
    return out


def words_from_bits(bits: Sequence[int], width: int = 16) -> list[int]:
    """Pack a bit stream into width-bit words, word bit 0 = the first bit sent."""
    _check_count(width, "width")
    if width == 0:
        raise ValueError("width must be > 0")
    b = _check_bits(bits)
    if len(b) % width:
        raise ValueError(f"{len(b)} bits is not a whole number of {width}-bit words")
    return [sum(bit << i for i, bit in enumerate(b[k:k + width]))
            for k in range(0, len(b), width)]


def bits_from_words(words: Iterable[int], width: int = 16) -> list[int]:
    """The inverse of words_from_bits: word bit 0 first, words in order."""
    _check_count(width, "width")
    if width == 0:
        raise ValueError("width must be > 0")
    out: list[int] = []
    for k, w in enumerate(words):
        if isinstance(w, bool) or not isinstance(w, numbers.Integral) or not 0 <= w < (1 << width):
            raise ValueError(f"word {k} = {w!r} is not a {width}-bit value")
        w = int(w)
        out.extend((w >> i) & 1 for i in range(width))
    return out
