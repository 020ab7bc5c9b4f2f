import numpy as np
import pytest

from chrono_slice.prbs import align, bit_errors, bits_from_words, prbs


# PRBS

def test_prbs7_period_and_weight():
    bits = prbs(7, 254)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    assert 0 < int(bits[:64].sum()) < 64


def test_prbs15_period_and_weight():
    bits = prbs(15, 2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert int(bits[:32767].sum()) == 16384


def test_prbs7_first_bits():
    # Worked by hand from b[n] = b[n-7] xor b[n-6]
    from_ones = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    from_one = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    assert prbs(7, 21).tolist() == from_ones
    assert prbs(7, 21, state=0b0000001).tolist() == from_one


def test_prbs15_first_bits():
    # State 1 puts its one in b[14], which returns through both taps as b[28] and b[29]
    bits = prbs(15, 31, state=1)
    expected = [0] * 14 + [1] + [0] * 13 + [1, 1, 0]
    assert bits.tolist() == expected


@pytest.mark.parametrize("order, count, state", [(9, 10, None), (7, -1, None), (7, 10, 0), (7, 10, 128)])
def test_prbs_rejects(order, count, state):
    with pytest.raises(ValueError):
        prbs(order, count, state)


# ALIGN

def test_align_finds_shift_and_errors():
    sent = prbs(7, 300)
    received = sent[37:137].copy()
    assert (align(received, sent).shift, align(received, sent).errors) == (37, 0)
    received[[3, 50, 99]] ^= 1
    result = align(received, sent)
    assert (result.shift, result.errors, result.bits) == (37, 3, 100)


def test_align_prefers_fewer_errors_in_both_orders():
    pattern = prbs(7, 20, state=0b1011001)
    two_errors = pattern.copy()
    two_errors[[2, 9]] ^= 1
    one_error = pattern.copy()
    one_error[5] ^= 1
    assert align(pattern, np.concatenate((two_errors, one_error))).shift == 20
    assert align(pattern, np.concatenate((one_error, two_errors))).shift == 0


def test_align_tie_takes_smallest_shift():
    sent = np.tile([0, 1], 20)
    assert align(sent[6:26], sent).shift == 0


def test_align_rejects():
    sent = prbs(7, 200)
    with pytest.raises(ValueError, match="no lock"):
        align(1 - sent[10:110], sent)
    with pytest.raises(ValueError, match="other than"):
        align(np.where(np.arange(50) == 7, 2, sent[:50]), sent)
    with pytest.raises(ValueError, match="at least"):
        align(sent[:15], sent)
    with pytest.raises(ValueError, match="fewer"):
        align(sent, sent[:100])


# BIT ERRORS

PREAMBLE = 16
SENT = np.concatenate([np.ones(PREAMBLE, dtype=np.uint8), prbs(7, 200)])


def test_bit_errors_counts_planted_errors():
    received = SENT[30:180].copy()
    received[[0, 41, 42, 149]] ^= 1
    assert bit_errors(received, SENT, PREAMBLE) == (4, 150)


def test_bit_errors_skips_the_preamble():
    # Received bit 6 meets sent bit 16, the first one past the preamble
    received = SENT[10:160].copy()
    received[[2, 5]] ^= 1
    assert bit_errors(received, SENT, PREAMBLE) == (0, 144)
    received[[6, 100, 149]] ^= 1
    assert bit_errors(received, SENT, PREAMBLE) == (3, 144)


def test_bit_errors_rejects():
    received = SENT[30:180]
    with pytest.raises(ValueError, match="no lock"):
        bit_errors(1 - received, SENT, PREAMBLE)
    with pytest.raises(ValueError, match="at least"):
        bit_errors(np.array([], dtype=np.uint8), SENT, PREAMBLE)
    with pytest.raises(ValueError, match="at least"):
        bit_errors(received[:10], SENT, PREAMBLE)
    with pytest.raises(ValueError, match="fewer"):
        bit_errors(received, SENT[:100], PREAMBLE)
    with pytest.raises(ValueError, match="other than"):
        bit_errors(np.where(np.arange(150) == 70, np.nan, received), SENT, PREAMBLE)
    with pytest.raises(ValueError, match="other than"):
        bit_errors(np.where(np.arange(150) == 70, 2, received), SENT, PREAMBLE)
    with pytest.raises(ValueError, match="1-D"):
        bit_errors(received.reshape(10, 15), SENT, PREAMBLE)
    with pytest.raises(ValueError, match="preamble"):
        bit_errors(received, SENT, -1)
    with pytest.raises(ValueError, match="preamble"):
        bit_errors(received, SENT, 16.5)
    with pytest.raises(ValueError, match="inside"):
        bit_errors(np.ones(PREAMBLE, dtype=np.uint8), SENT, PREAMBLE)


# WORDS

def test_bits_from_words_order():
    expected = [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    assert bits_from_words([0x01, 0x80]).tolist() == expected
    assert bits_from_words([expected[:8], expected[8:]]).tolist() == expected


def test_bits_from_words_round_trip():
    bits = prbs(7, 64)
    words = [sum(int(bits[8 * word + bit]) << bit for bit in range(8)) for word in range(8)]
    assert np.array_equal(bits_from_words(words), bits)


def test_bits_from_words_rejects():
    with pytest.raises(ValueError):
        bits_from_words([256])
    with pytest.raises(ValueError):
        bits_from_words([[0, 1, 2, 0, 0, 0, 0, 0]])
    with pytest.raises(ValueError):
        bits_from_words([[0, 1, 0]])
