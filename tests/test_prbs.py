import numpy as np
import pytest

from tura import prbs


def test_recurrence_holds_from_any_seed():
    for seed in (1, 0x40, 0x55, 0x7F):
        bits = prbs.generate("prbs7", 400, seed)
        history = [(seed >> k) & 1 for k in range(6, -1, -1)] + bits.tolist()
        for n in range(7, len(history)):
            assert history[n] == history[n - 6] ^ history[n - 7]


def test_period_is_127_with_64_ones():
    reference = prbs.reference("prbs7")
    assert reference.size == prbs.period("prbs7") == 127
    assert int(reference.sum()) == 64

    # no shorter period
    bits = prbs.generate("prbs7", 254, 0x7F)
    assert np.array_equal(bits[:127], bits[127:])
    for shift in range(1, 127):
        assert not np.array_equal(np.roll(reference, shift), reference)


def test_every_seed_is_a_shift_of_the_reference():
    doubled = np.tile(prbs.reference("prbs7"), 2).tobytes()
    starts = set()
    for seed in range(1, 128):
        bits = prbs.generate("prbs7", 127, seed).tobytes()
        matches = [k for k in range(127) if doubled[k:k + 127] == bits]
        assert len(matches) == 1
        starts.add(matches[0])
    assert len(starts) == 127


def test_complement_is_no_shift():
    reference = prbs.reference("prbs7")
    for shift in range(127):
        expected = 63 if shift else 127
        assert np.sum(np.roll(reference, shift) != 1 - reference) == expected


def test_bad_arguments_fail():
    with pytest.raises(ValueError, match="seed"):
        prbs.generate("prbs7", 10, 0)
    with pytest.raises(ValueError, match="seed"):
        prbs.generate("prbs7", 10, 128)
    with pytest.raises(ValueError, match="count"):
        prbs.generate("prbs7", -1, 1)
    with pytest.raises(ValueError, match="unknown pattern"):
        prbs.reference("prbs9")


def test_obeys_marks_a_flipped_bit_and_the_two_that_read_it():
    bits = prbs.generate("prbs7", 100, 0x2B)
    good = prbs.obeys(bits, "prbs7")
    assert not good[:7].any() and good[7:].all()

    bits[40] ^= 1
    assert np.flatnonzero(~prbs.obeys(bits, "prbs7")[7:]).tolist() == [33, 39, 40]


def test_obeys_rejects_the_complement_and_the_reversed_sequence():
    reference = np.resize(prbs.reference("prbs7"), 300)
    assert not prbs.obeys(1 - reference, "prbs7")[7:].any()
    reversed_good = prbs.obeys(reference[::-1], "prbs7")[7:]
    assert 0.3 < reversed_good.mean() < 0.7


def test_obeys_on_short_streams():
    assert prbs.obeys(np.ones(7, dtype=np.uint8), "prbs7").tolist() == [False] * 7
    assert prbs.obeys(np.array([], dtype=np.uint8), "prbs7").size == 0
