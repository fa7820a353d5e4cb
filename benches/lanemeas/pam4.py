"""Gray PAM4 map and the bus order of the lane (the one of the block list).

Two bits a symbol, the first bit of the pair is g1 (MSB). Gray code: bits
(g1 g0) 00, 01, 11, 10 are levels -3, -1, +1, +3. The current cells are driven
in binary: MSB drive = g1, LSB drive = g1 xor g0, and the level is
2*(2*MSB - 1) + (2*LSB - 1).

In one 4 ns load period the 32-bit bus tx_data holds symbols 0..15 (0 first on
the line): tx_data[s] is the MSB drive and tx_data[16+s] the LSB drive of
symbol s.
"""

LEVEL_OF_GRAY = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
GRAY_OF_LEVEL = {v: k for k, v in LEVEL_OF_GRAY.items()}
SYMBOLS_PER_WORD = 16


def bits_to_symbols(bits):
    """Pairs (g1, g0) of a bit list, first bit of each pair is g1."""
    if len(bits) % 2:
        raise ValueError("an odd number of bits does not fill PAM4 symbols")
    for b in bits:
        if b not in (0, 1):
            raise ValueError(f"not a bit: {b!r}")
    return [(bits[i], bits[i + 1]) for i in range(0, len(bits), 2)]


def gray_level(sym):
    """Level -3, -1, +1 or +3 of a Gray pair (g1, g0)."""
    return LEVEL_OF_GRAY[tuple(sym)]


def drives(sym):
    """(MSB, LSB) binary cell drives of a Gray pair."""
    g1, g0 = sym
    return g1, g1 ^ g0


def level_of_drives(msb, lsb):
    return 2 * (2 * msb - 1) + (2 * lsb - 1)


def level_bits(level):
    """Gray pair (g1, g0) of a level; raises KeyError on anything else."""
    return GRAY_OF_LEVEL[level]


def bus_words(symbols):
    """32-bit bus words (lists of 32 bits, index = tx_data bit) from a symbol
    list whose length is a multiple of 16."""
    if len(symbols) % SYMBOLS_PER_WORD:
        raise ValueError("the symbol count must be a multiple of 16")
    words = []
    for w in range(0, len(symbols), SYMBOLS_PER_WORD):
        word = [0] * 32
        for s in range(SYMBOLS_PER_WORD):
            msb, lsb = drives(symbols[w + s])
            word[s] = msb
            word[16 + s] = lsb
        words.append(word)
    return words


def serialiser_inputs(word, q, lsb=False):
    """d0..d3 of MSB (or LSB) serialiser q: the drives of symbols q, q+4, q+8, q+12."""
    if not 0 <= q < 4:
        raise ValueError("serialiser index is 0..3")
    base = 16 if lsb else 0
    return [word[base + q + 4 * j] for j in range(4)]
