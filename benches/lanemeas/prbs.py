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


# The logic's checker with a lock (rtl/prbs7.sv; docs/registers.md, PRBS7), word by
# word: the reference of the unit bench. Its delay from a word that drops the lock to
# the first word checked without it, in words (the word's count is known three
# registered stages later).
LOCK_LOSS_DELAY = 3
WORD_BITS = 64


def _word_bits(w):
    return [(w >> i) & 1 for i in range(WORD_BITS)]


def _next_word(tail7):
    """The 64 bits of PRBS7 that follow seven bits (tail7[k] = b[n-7+k]), as a word."""
    b = list(tail7)
    for _ in range(WORD_BITS):
        b.append(b[-7] ^ b[-6])
    return sum(v << i for i, v in enumerate(b[7:]))


def lock_check_prbs7(words, loss_errs, prev=0, loss_delay=LOCK_LOSS_DELAY):
    """The errors and the lock of the logic's PRBS7 checker for words checked at
    consecutive word clocks with the checker enabled throughout (64-bit ints, bit 0
    first on the line); prev is the word before the first one (its last seven bits
    are the checker's tail). Returns (counts, locks): counts[i] the errors word i
    adds (0 for the word that locks), locks[i] whether the checker is locked after
    word i has been checked.

    Without lock a word counts all 64 of its bits, unless it is not all zero and
    every one of its bits keeps b[n] = b[n-7] xor b[n-6] (the previous word's last
    seven bits included): then it locks the checker and counts none, and the next
    word is expected to be the next 64 bits of that sequence, which runs on by itself
    from then on. Locked, a word counts the bits that differ from the expected word;
    one with loss_errs errors or more drops the lock, and the loss_delay words after
    it are still compared with the expected word (none of them can drop the lock)."""
    if loss_errs < 1 or loss_errs > WORD_BITS:
        raise ValueError("loss_errs must lie in 1..64")
    if loss_delay < 0:
        raise ValueError("loss_delay must not be negative")
    mask = (1 << WORD_BITS) - 1
    counts, locks = [], []
    locked, exp, unlock_at = False, 0, None
    last = prev
    for i, w in enumerate(words):
        if not 0 <= w <= mask:
            raise ValueError(f"word {i} is not a 64-bit word: {w!r}")
        if unlock_at is not None and i == unlock_at:
            locked, unlock_at = False, None
        tail = _word_bits(last)[WORD_BITS - 7:]
        if locked:
            n = bin(w ^ exp).count("1")
            if unlock_at is None and n >= loss_errs:
                unlock_at = i + loss_delay + 1
            exp = _next_word(_word_bits(exp)[WORD_BITS - 7:])
        elif w != 0 and w == _next_word(tail):
            n, locked, exp = 0, True, _next_word(_word_bits(w)[WORD_BITS - 7:])
        else:
            n = WORD_BITS
        counts.append(n)
        locks.append(locked and (unlock_at is None or i + 1 < unlock_at))
        last = w
    return counts, locks
