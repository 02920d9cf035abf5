from hagstone.pattern import accesses, bits_right, checkerboard, walking_one


def test_pattern_reads_512_bits():
    reads = [a for a in accesses() if not a[0]]
    assert len(reads) * 16 == 512


def test_every_read_follows_its_write():
    sequence = accesses()
    written = {}
    for write, row, data in sequence:
        if write:
            written[row] = data
        else:
            assert written[row] == data


def test_checkerboard_alternates_by_row_and_column():
    assert checkerboard(0) ^ checkerboard(1) == 0xFFFF
    assert checkerboard(0) & 0b11 == 0b01


def test_walking_one_has_one_bit():
    assert all(bin(walking_one(row)).count("1") == 1 for row in range(16))


def test_bits_right_counts_each_wrong_bit():
    assert bits_right(0x5555, 0x5555) == 16
    assert bits_right(0x5555, 0x5554) == 15
    assert bits_right(0x5555, 0xAAAA) == 0
