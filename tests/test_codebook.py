"""Known answers for the CNRZ-5 codebook, comparators, legs and PRBS7 subchannels."""
import itertools

import numpy as np
import pytest

from dahchord import codebook as cb

ALL_BITS = [list(b) for b in itertools.product((0, 1), repeat=5)]


def test_codebook_has_32_distinct_rows_in_index_order():
    table = cb.codebook()
    assert table.shape == (32, 6)
    assert len({tuple(np.round(r * 3).astype(int)) for r in table}) == 32
    for i, row in enumerate(table):
        bits = [(i >> k) & 1 for k in range(5)]
        assert np.allclose(row, cb.codeword(bits))


def test_every_codeword_is_balanced():
    for row in cb.codebook():
        thirds = np.round(row * 3).astype(int)
        assert np.allclose(row * 3, thirds)
        assert sorted(thirds.tolist()) == [-3, -1, -1, 1, 1, 3]
        assert abs(row.sum()) < 1e-12


def test_one_codeword_by_hand():
    # b = (1, 0, 0, 1, 1): s = (+1, -1, -1, +1, +1)
    # w0 = (1 - 1 + 1)/3, w1 = (-1 - 1 + 1)/3, w2 = (2 + 1)/3,
    # w3 = (-1 + 1 - 1)/3, w4 = (1 + 1 - 1)/3, w5 = (-2 - 1)/3
    assert np.allclose(cb.codeword([1, 0, 0, 1, 1]), [1 / 3, -1 / 3, 1, -1 / 3, 1 / 3, -1])


def test_comparator_outputs_and_decode():
    for bits in ALL_BITS:
        s = 2 * np.array(bits) - 1
        sc = cb.comparator_outputs(cb.codeword(bits))
        assert np.allclose(sc, s * np.array([2 / 3, 2 / 3, 1, 1, 2 / 3]))
        assert cb.decode(cb.codeword(bits)).tolist() == bits


def test_comparators_by_hand_catch_a_swapped_sign():
    w = np.array([0.3, 0.1, -0.2, 0.0, 0.4, 0.5])
    sc = cb.comparator_outputs(w)
    assert np.allclose(sc, [0.2, -0.4, 0.4, -0.3, (0.2 - 0.9) / 3])
    assert cb.decode(w).tolist() == [1, 0, 1, 0, 0]


def test_equal_levels_give_zero_differential():
    assert np.allclose(cb.comparator_outputs(np.full(6, 0.35)), 0)


def test_vectorised_rows_match_single_calls():
    bits = np.array([[(i >> k) & 1 for k in range(5)] for i in range(32)])  # row i = sum b_k 2^k
    assert np.allclose(cb.codeword(bits), cb.codebook())
    assert (cb.decode(cb.codebook()) == bits).all()


def test_paper_codewords_are_members():
    # Four codewords typed from the codebook slide of Shokrollahi et al., ISSCC 2016, paper 10.1.
    paper = [[1 / 3, -1 / 3, -1, -1 / 3, 1 / 3, 1],
             [1, 1 / 3, -1 / 3, -1, -1 / 3, 1 / 3],
             [-1 / 3, -1, 1 / 3, -1 / 3, 1 / 3, 1],
             [1 / 3, -1 / 3, 1, -1, -1 / 3, 1 / 3]]
    table = cb.codebook()
    for w in paper:
        assert np.isclose(table, w).all(axis=1).sum() == 1


def test_a_non_member_is_not_in_the_table():
    table = cb.codebook()
    assert not np.isclose(table, [1, -1, 1 / 3, -1 / 3, 1 / 3, -1 / 3]).all(axis=1).any()


def test_legs_and_levels():
    assert cb.legs(1) == (1, 1)
    assert cb.legs(1 / 3) == (1, 0)
    assert cb.legs(-1 / 3) == (0, 1)
    assert cb.legs(-1) == (0, 0)
    for a, b in itertools.product((0, 1), repeat=2):
        assert cb.legs(cb.level_of_legs(a, b)) == (a, b)
    assert cb.level_of_legs(1, 0) == pytest.approx(1 / 3)
    assert cb.level_of_legs(0, 1) == pytest.approx(-1 / 3)


@pytest.mark.parametrize("bad", [0.0, 0.5, 2.0, float("nan")])
def test_legs_rejects_other_levels(bad):
    with pytest.raises(ValueError):
        cb.legs(bad)


def test_level_of_legs_rejects_non_bits():
    with pytest.raises(ValueError):
        cb.level_of_legs(2, 0)


def test_prbs7_first_bits_by_hand_and_period():
    # p[i] = p[i-6] xor p[i-7], seed 0x7F: p[-7..-1] = 1.
    # p0..p5 = 1^1 = 0; p6 = p0^p[-1] = 1; p7..p11 = 0; p12 = p6^p5 = 1; p13 = p7^p6 = 1
    first = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    p = cb.prbs7(3 * 127)
    assert p[:14].tolist() == first
    assert (p[:127] == p[127:254]).all() and (p[:127] == p[254:]).all()
    for period in range(1, 127):
        assert not (p[:127] == np.roll(p[:127], period)).all()
    assert p[:127].sum() == 64  # an m-sequence of length 127 has 64 ones


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        cb.prbs7(10, seed=0)


def test_subchannel_shifts():
    x = cb.subchannel_bits(127)
    p = cb.prbs7(127)
    assert x.shape == (127, 5)
    assert (x[:, 0] == p).all()
    assert (x[3:, 3] == p[:-3]).all()
    assert cb.codewords_used(x) == 32
    assert cb.codewords_used(cb.subchannel_bits(127, shifts=(0, 6, 7, 1, 2))) == 16


def test_subchannel_bits_need_five_shifts():
    with pytest.raises(ValueError):
        cb.subchannel_bits(127, shifts=(0, 1, 2))


@pytest.mark.parametrize("bad", [[0, 1, 0], [0, 1, 2, 0, 1], []])
def test_garbled_bits_raise(bad):
    with pytest.raises(ValueError):
        cb.codeword(bad)


@pytest.mark.parametrize("bad", [[0.1] * 5, [0.0] * 6 + [1.0], [np.nan] * 6])
def test_garbled_levels_raise(bad):
    with pytest.raises(ValueError):
        cb.comparator_outputs(bad)
