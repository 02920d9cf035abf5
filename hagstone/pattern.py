"""The function pattern: checkerboard and walking one over the 16 rows."""

ROWS = 16
COLUMNS = 16


def checkerboard(row):
    return 0x5555 if row % 2 == 0 else 0xAAAA


def walking_one(row):
    return 1 << row


def accesses():
    """(write, row, data) of every access in order; reads carry the data expected."""
    sequence = []
    for word in (checkerboard, walking_one):
        sequence += [(True, row, word(row)) for row in range(ROWS)]
        sequence += [(False, row, word(row)) for row in range(ROWS)]
    return sequence


def bits_right(expected, read):
    """Number of the 16 bits of read that equal expected."""
    return COLUMNS - bin((expected ^ read) & 0xFFFF).count("1")
