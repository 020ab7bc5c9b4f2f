from dataclasses import dataclass

import numpy as np

TAPS = {7: 6, 15: 14}  # x^order + x^tap + 1


def prbs(order, count, state=None):
    """PRBS bits from a Fibonacci LFSR with taps at stages order and tap.

    The register shifts toward stage `order`, and the output is the bit
    leaving that stage, so the first `order` bits are the state, most
    significant bit first.
    """
    if order not in TAPS:
        raise ValueError(f"order must be one of {sorted(TAPS)}, not {order}")
    if count < 0:
        raise ValueError(f"count must not be negative, not {count}")
    if state is None:
        state = (1 << order) - 1
    if not 0 < state < (1 << order):
        raise ValueError(f"state must be a nonzero {order}-bit value, not {state}")

    tap = TAPS[order]
    bits = np.zeros(count + order, dtype=np.uint8)
    for stage in range(order):
        bits[stage] = (state >> (order - 1 - stage)) & 1
    for n in range(order, count):
        bits[n] = bits[n - order] ^ bits[n - tap]
    return bits[:count].copy()


@dataclass
class Alignment:
    shift: int   # received[i] lines up with sent[i + shift]
    errors: int
    bits: int    # bits compared


def check_bits(name, bits):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError(f"{name} must be a 1-D bit array")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.int64)


def align(received, sent, min_bits=16, max_error_ratio=0.25):
    """Shift of sent that best matches received, with the error count there."""
    received = check_bits("received", received)
    sent = check_bits("sent", sent)
    length = received.size
    if length < min_bits:
        raise ValueError(f"received has {length} bits, at least {min_bits} are needed")
    if sent.size < length:
        raise ValueError(f"sent has {sent.size} bits, fewer than the {length} received")

    # Agreements minus disagreements at every shift, from a correlation of +-1 symbols
    score = np.correlate(2 * sent - 1, 2 * received - 1, mode="valid")
    errors = (length - score) // 2
    shift = int(np.argmin(errors))
    worst = int(errors[shift])
    if worst > max_error_ratio * length:
        raise ValueError(f"no lock: best shift {shift} has {worst} errors in {length} bits")
    return Alignment(shift=shift, errors=worst, bits=length)


def bit_errors(received, sent, preamble):
    """Errors and bits compared where received lines up with sent at or past the preamble."""
    received = check_bits("received", received)
    sent = check_bits("sent", sent)
    if not (isinstance(preamble, (int, np.integer)) and 0 <= preamble <= sent.size):
        raise ValueError(f"preamble must be a whole number of bits within sent, not {preamble}")
    match = align(received, sent)

    index = np.arange(received.size) + match.shift
    after = index >= preamble
    if not after.any():
        raise ValueError(f"received lines up with sent at {match.shift}, inside the {preamble}-bit preamble")
    errors = int(np.count_nonzero(received[after] != sent[index[after]]))
    return errors, int(np.count_nonzero(after))


def bits_from_words(words, width=8):
    """Serial bits from words whose bit 0 (q0) is the earliest."""
    stream = []
    for word in words:
        if isinstance(word, (int, np.integer)):
            if not 0 <= word < (1 << width):
                raise ValueError(f"word {word} does not fit in {width} bits")
            stream.extend((int(word) >> bit) & 1 for bit in range(width))
        else:
            bits = list(word)
            if len(bits) != width:
                raise ValueError(f"word {word} has {len(bits)} bits, not {width}")
            if any(bit not in (0, 1) for bit in bits):
                raise ValueError(f"word {word} holds values other than 0 and 1")
            stream.extend(int(bit) for bit in bits)
    return np.array(stream, dtype=np.uint8)
