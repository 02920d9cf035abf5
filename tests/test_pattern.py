from hagstone.pattern import accesses, bits_right, checkerboard, score, walking_one


def test_pattern_reads_544_bits():
    reads = [a for a in accesses() if not a[0]]
    assert len(reads) * 16 == 512 + 32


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


def test_pattern_writes_and_reads_all_ones_and_all_zeros():
    sequence = accesses()
    assert (True, 0, 0xFFFF) in sequence and (False, 0, 0xFFFF) in sequence
    assert (True, 1, 0x0000) in sequence and (False, 1, 0x0000) in sequence


def test_undecided_bit_counts_as_wrong():
    assert bits_right(0x5555, 0x5555, undecided=0x0001) == 15
    assert bits_right(0x5555, 0x5554, undecided=0x0001) == 15


def test_score_reports_the_first_wrong_read():
    reads = [(2, 0, 0x5555, 0x5555, 0), (3, 1, 0xAAAA, 0xAAAB, 0), (4, 2, 0x5555, 0x5555, 0x0100)]
    total, first = score(reads)
    assert total == 16 + 15 + 15
    assert first == (3, 1, 0xAAAA, 0xAAAB, 0)
    total, first = score(list(reversed(reads)))
    assert first == (4, 2, 0x5555, 0x5555, 0x0100)


def test_score_with_every_read_right():
    assert score([(2, 0, 0x5555, 0x5555, 0)]) == (16, None)
