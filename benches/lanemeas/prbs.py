"""PRBS7, polynomial x^7 + x^6 + 1, the pattern the lane carries.

The generator is a 7-bit Fibonacci LFSR: the new bit is b[n] = b[n-7] xor b[n-6],
which is the recurrence of x^7 + x^6 + 1. From any non-zero seed it repeats every
2^7 - 1 = 127 bits and holds 64 ones and 63 zeros a period.
"""

PERIOD = 127


def prbs7(nbits, seed=0x7F):
    """Return nbits of PRBS7 as a list of 0/1, from a 7-bit non-zero seed.

    The seed's bit 6 is the first bit out (b[0]), its bit 0 is b[6]."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a non-zero 7-bit value")
    if nbits < 0:
        raise ValueError("nbits must not be negative")
    bits = [(seed >> (6 - i)) & 1 for i in range(7)]
    while len(bits) < nbits:
        n = len(bits)
        bits.append(bits[n - 7] ^ bits[n - 6])
    return bits[:nbits]


def check_prbs7(bits):
    """Self-synchronising check: number of bits from the 8th on that break
    b[n] = b[n-7] xor b[n-6]. Each wrong bit breaks up to three relations."""
    if len(bits) < 8:
        raise ValueError("need at least 8 bits to check PRBS7")
    return sum(1 for n in range(7, len(bits)) if bits[n] != bits[n - 7] ^ bits[n - 6])
