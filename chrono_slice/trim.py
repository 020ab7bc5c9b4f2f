ZERO_CODE = 31.5   # the DAC's zero lies half an LSB below code 32
BITS = 6


def threshold(code, lsb):
    """Input-referred threshold that the trim DAC adds at a code."""
    if not 0 <= code < 1 << BITS:
        raise ValueError(f"trim code {code} is outside 0..{(1 << BITS) - 1}")
    return (code - ZERO_CODE) * lsb


def search(decides_one, bits=BITS):
    """Binary search, MSB first, with the inputs shorted: keep a bit while the comparator still decides 1."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if decides_one(trial):
            code = trial
    return code


def residual(offset, lsb):
    """Offset left after the search on an ideal DAC: the comparator decides 1 while its offset exceeds the threshold."""
    code = search(lambda trial: offset > threshold(trial, lsb))
    return offset - threshold(code, lsb), code
