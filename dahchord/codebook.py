"""CNRZ-5 chord code: codewords, multi-input comparator outputs, driver legs and PRBS7 subchannels.

Five bits b0..b4 per unit interval ride six wires w0..w5 (route order w0 w1 w2 ckp ckn w3 w4 w5; the
clock pair is not part of the code). With s_k = 2 b_k - 1 and the outer level taken as 1:

    w = (1/3) [ s0 + s2 + s4,  -s0 + s2 + s4,  -2 s2 + s4,
                s1 + s3 - s4,  -s1 + s3 - s4,  -2 s3 - s4 ]

Every codeword has one +1, one -1, two +1/3 and two -1/3, so it sums to zero (constant supply current,
no net termination current). The five comparators are

    SC0 = w0 - w1                          = (2/3) s0
    SC1 = w3 - w4                          = (2/3) s1
    SC2 = (w0 + w1)/2 - w2                 =       s2
    SC3 = (w3 + w4)/2 - w5                 =       s3
    SC4 = mean(w0, w1, w2) - mean(w3..w5)  = (2/3) s4

and bit k is 1 when SC_k is positive. The code and its codebook follow "A Pin- and Power-Efficient
20.83 Gb/s/wire 0.94 pJ/bit Forwarded Clock CNRZ-5 Coded SerDes up to 12 mm for MCM Packages in 28 nm
CMOS" (Shokrollahi et al., ISSCC 2016, paper 10.1); this module derives the 32-codeword table from the
equation above rather than storing it.

The driver makes each level from two legs, A (112.5 ohm) and B (225 ohm, so G_A = 2 G_B), each pulled to
vdd (1) or vss (0). The open-circuit level about vdd/2, in outer-level units, is

    level = (G_A (2a - 1) + G_B (2b - 1)) / (G_A + G_B) = (2 (2a - 1) + (2b - 1)) / 3

so +1 = (1, 1), +1/3 = (1, 0), -1/3 = (0, 1), -1 = (0, 0).

Test data: subchannel k carries PRBS7 (x^7 + x^6 + 1) delayed by shifts[k] UI. The recurrence is

    p[n] = p[n - 6] xor p[n - 7]

with the seven bits before p[0] taken from the seed (bit 0 of the seed = p[-1], bit 6 = p[-7]); the
generator outputs each new bit as it is made. Shifts 0..4 are linearly independent over GF(2), so the
five subchannels reach all 32 codewords in one 127-UI period; dependent shifts (0, 6, 7, ...: p[n] =
p[n-6] xor p[n-7]) reach only 16.
"""
import numpy as np

N_BITS = 5
N_WIRES = 6
PRBS7_PERIOD = 127

# Rows: wires w0..w5; columns: s0..s4; w = CODE_MATRIX @ s.
CODE_MATRIX = np.array([
    [1, 0, 1, 0, 1],
    [-1, 0, 1, 0, 1],
    [0, 0, -2, 0, 1],
    [0, 1, 0, 1, -1],
    [0, -1, 0, 1, -1],
    [0, 0, 0, -2, -1],
]) / 3.0

# Rows: comparators SC0..SC4; columns: wires w0..w5; sc = COMPARATOR_MATRIX @ w.
COMPARATOR_MATRIX = np.array([
    [1, -1, 0, 0, 0, 0],
    [0, 0, 0, 1, -1, 0],
    [0.5, 0.5, -1, 0, 0, 0],
    [0, 0, 0, 0.5, 0.5, -1],
    [1 / 3, 1 / 3, 1 / 3, -1 / 3, -1 / 3, -1 / 3],
])

LEVELS = np.array([1.0, 1 / 3, -1 / 3, -1.0])
LEG_BITS = ((1, 1), (1, 0), (0, 1), (0, 0))  # (A, B) for each entry of LEVELS


def _as_bits(bits, width):
    """Check and return bits (..., width) as an int array of 0/1."""
    b = np.asarray(bits)
    if b.size == 0 or b.shape[-1] != width:
        raise ValueError(f"expected bits with last dimension {width}, got shape {b.shape}")
    if not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be 0 or 1")
    return b.astype(int)


def codeword(bits):
    """Wire levels w0..w5 (outer level = 1) for bits b0..b4: w = (1/3) M s, s_k = 2 b_k - 1.

    bits: sequence of five 0/1 values, or an (n, 5) array (one codeword per row).
    """
    b = _as_bits(bits, N_BITS)
    s = 2 * b - 1
    return s @ CODE_MATRIX.T


def codebook():
    """The (32, 6) table of codewords; row i is the codeword of the bits with i = sum_k b_k 2^k."""
    index = np.arange(2 ** N_BITS)
    bits = (index[:, None] >> np.arange(N_BITS)) & 1
    return codeword(bits)


def comparator_outputs(w):
    """Multi-input comparator outputs SC0..SC4 of wire levels w0..w5 (shape (..., 6) -> (..., 5)).

    SC0 = w0 - w1, SC1 = w3 - w4, SC2 = (w0 + w1)/2 - w2, SC3 = (w3 + w4)/2 - w5,
    SC4 = (w0 + w1 + w2)/3 - (w3 + w4 + w5)/3, in the units of w.
    """
    w = np.asarray(w, dtype=float)
    if w.size == 0 or w.shape[-1] != N_WIRES or not np.all(np.isfinite(w)):
        raise ValueError(f"expected finite wire levels with last dimension 6, got shape {w.shape}")
    return w @ COMPARATOR_MATRIX.T


def decode(w):
    """Bits b0..b4 from wire levels: b_k = 1 when comparator SC_k is positive, else 0."""
    return (comparator_outputs(w) > 0).astype(int)


def legs(level):
    """Driver leg bits (A, B) for a wire level in outer-level units: +1 (1,1), +1/3 (1,0), -1/3 (0,1),
    -1 (0,0). Raises ValueError for a level more than 0.01 from one of the four."""
    x = float(level)
    if not np.isfinite(x):
        raise ValueError(f"{level!r} is not a level")
    i = int(np.argmin(np.abs(LEVELS - x)))
    if abs(LEVELS[i] - x) > 0.01:
        raise ValueError(f"{level!r} is not one of the levels +-1, +-1/3")
    return LEG_BITS[i]


def level_of_legs(a, b):
    """Wire level (outer = 1) from leg bits: (G_A (2a-1) + G_B (2b-1)) / (G_A + G_B), G_A = 2 G_B."""
    if a not in (0, 1) or b not in (0, 1):
        raise ValueError("leg bits must be 0 or 1")
    return (2 * (2 * a - 1) + (2 * b - 1)) / 3.0


def prbs7(n, seed=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1): p[i] = p[i-6] xor p[i-7], p[-1-j] = bit j of the seed.

    The generator shifts each new bit into bit 0 of its 7-bit state and outputs it; period 127.
    """
    if int(n) != n or n < 0:
        raise ValueError("n must be a non-negative integer")
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("a PRBS7 seed must be non-zero")
    out = np.empty(int(n), dtype=int)
    for i in range(int(n)):
        bit = ((state >> 5) ^ (state >> 6)) & 1
        state = ((state << 1) | bit) & 0x7F
        out[i] = bit
    return out


def subchannel_bits(n_ui, shifts=(0, 1, 2, 3, 4), seed=0x7F):
    """(n_ui, 5) bits: column k is PRBS7 delayed by shifts[k] UI, x_k[u] = p[(u - shifts[k]) mod 127]."""
    if len(shifts) != N_BITS:
        raise ValueError("one shift per subchannel (five)")
    p = prbs7(PRBS7_PERIOD, seed)
    u = np.arange(int(n_ui))
    return np.stack([p[(u - int(d)) % PRBS7_PERIOD] for d in shifts], axis=1)


def codewords_used(bits):
    """Number of distinct codewords that the rows of an (n, 5) bit array send."""
    b = _as_bits(bits, N_BITS).reshape(-1, N_BITS)
    return len(np.unique(b @ (1 << np.arange(N_BITS))))
