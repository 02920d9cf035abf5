"""The function pattern: checkerboard and walking one over the 16 rows."""

ROWS = 16
COLUMNS = 16


def checkerboard(row):
    return 0x5555 if row % 2 == 0 else 0xAAAA


def walking_one(row):
    return 1 << row


ALL_ONES = 0xFFFF
ALL_ZEROS = 0x0000


def accesses():
    """(write, row, data) of every access in order; reads carry the data expected."""
    sequence = []
    for word in (checkerboard, walking_one):
        sequence += [(True, row, word(row)) for row in range(ROWS)]
        sequence += [(False, row, word(row)) for row in range(ROWS)]

    # Writing all ones pulls all sixteen BLB low at once, the hardest case for
    # a dormant row's VCELL.
    sequence += [(True, 0, ALL_ONES), (True, 1, ALL_ZEROS),
                 (False, 0, ALL_ONES), (False, 1, ALL_ZEROS)]
    return sequence


def bits_right(expected, read, undecided=0):
    """Number of the 16 bits of read that equal expected; an undecided bit is wrong."""
    return COLUMNS - bin(((expected ^ read) | undecided) & 0xFFFF).count("1")


def score(reads):
    """Bits right over reads, and the first wrong read or None.

    Each read is (cycle, row, expected, word, undecided).
    """
    total = 0
    first = None
    for read in reads:
        cycle, row, expected, word, undecided = read
        right = bits_right(expected, word, undecided)
        total += right
        if right < COLUMNS and first is None:
            first = read
    return total, first
