"""Pseudo-random bit streams of the lane: PRBS7 for the data, PRBS9 for the aggressors.

A Fibonacci shift register of length n with polynomial x^n + x^m + 1 gives the recurrence

    b[k] = b[k - n] xor b[k - m]

(ITU-T Recommendation O.150, "Digital test patterns for performance measurements on digital
transmission equipment", section 5: PRBS7 is x^7 + x^6 + 1, PRBS9 is x^9 + x^5 + 1). The
register holds the last n bits; the seed is that state, oldest bit first, and must not be all
zeros (an all-zero register stays at zero forever: DR4). The period is 2^n - 1.

Words are 16 bits, word bit 0 first on the line: bit k of word w is stream bit 16 w + k.
"""
import numpy as np

WORD_BITS = 16
PRBS7 = (7, 6)     # x^7 + x^6 + 1
PRBS9 = (9, 5)     # x^9 + x^5 + 1


def prbs_bits(n_bits, taps=PRBS7, seed=None):
    """n_bits of the PRBS with polynomial x^taps[0] + x^taps[1] + 1, as a uint8 array.

    seed: the register's n bits (oldest first), as a sequence of 0/1 or an int whose bit
    n-1 is the oldest; default all ones. An all-zero seed is an error.
    """
    n, m = taps
    if seed is None:
        state = [1] * n
    elif isinstance(seed, (int, np.integer)):
        state = [(int(seed) >> (n - 1 - i)) & 1 for i in range(n)]
    else:
        state = [int(b) & 1 for b in seed]
    if len(state) != n:
        raise ValueError(f"seed needs {n} bits, got {len(state)}")
    if not any(state):
        raise ValueError("an all-zero seed gives an all-zero stream (DR4)")
    hist = list(state)                      # hist[-1] is b[k-1]
    out = np.zeros(n_bits, dtype=np.uint8)
    for k in range(n_bits):
        b = hist[-n] ^ hist[-m]             # b[k] = b[k-n] xor b[k-m]
        out[k] = b
        hist.append(b)
        del hist[0]
    return out


def prbs7_bits(n_bits, seed=None):
    """PRBS7 (x^7 + x^6 + 1), period 127."""
    return prbs_bits(n_bits, PRBS7, seed)


def prbs9_bits(n_bits, seed=None):
    """PRBS9 (x^9 + x^5 + 1), period 511."""
    return prbs_bits(n_bits, PRBS9, seed)


def words_from_bits(bits, word_bits=WORD_BITS):
    """Pack a stream into words, word bit 0 first: word w = sum_k bits[16 w + k] 2^k."""
    bits = np.asarray(bits, dtype=np.int64)
    n = len(bits) // word_bits
    b = bits[: n * word_bits].reshape(n, word_bits)
    return (b << np.arange(word_bits)).sum(axis=1)


def bits_from_words(words, word_bits=WORD_BITS):
    """Unpack words into the stream, word bit 0 first."""
    w = np.asarray(words, dtype=np.int64)[:, None]
    return ((w >> np.arange(word_bits)) & 1).astype(np.uint8).reshape(-1)


def prbs7_words(n_words, seed=None):
    """n_words 16-bit words of PRBS7, word bit 0 first on the line."""
    return words_from_bits(prbs7_bits(n_words * WORD_BITS, seed))
