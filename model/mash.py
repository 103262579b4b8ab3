"""MASH reference model."""

import functools

import numpy as np

FRACTION_BITS = 16
MODULUS = 1 << FRACTION_BITS
LFSR_BITS = 31
LFSR_MASK = (1 << LFSR_BITS) - 1
LFSR_STEPS = 14
DITHER_BITS = 14
DITHER_OFFSET = 1 << (DITHER_BITS - 1)
DEFAULT_SEED = 0x5A3C96E1

# Edges from a step of the first accumulator's low digit to p
PIPELINE_EDGES = 9


def lfsr_advance(state):
    """Advance the x^31 + x^28 + 1 generator by one cycle's worth of bits."""
    for _ in range(LFSR_STEPS):
        feedback = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | feedback) & LFSR_MASK
    return state


@functools.lru_cache(maxsize=4)
def lfsr_states(seed, length):
    """The generator's state at each of length cycles from seed, kept because every fraction draws the same."""
    states = []
    state = seed
    for _ in range(length):
        states.append(state)
        state = lfsr_advance(state)
    return tuple(states)


def in_dither_window(residue):
    """True where the residue lies between 1/8 and 7/8 of full scale."""
    top = residue >> (FRACTION_BITS - 3)
    return top not in (0, 7)


def mash_carries(word_frac, frac_en=True, seed=DEFAULT_SEED, length=1 << 16, dither=True):
    """Return the carries c1, c2 and the output y of the first length accumulator steps, undelayed."""
    if not 0 <= word_frac < MODULUS:
        raise ValueError(f"word_frac {word_frac} outside 0..{MODULUS - 1}")
    if not 0 < seed <= LFSR_MASK:
        raise ValueError(f"seed {seed:#x} must be a nonzero {LFSR_BITS}-bit value")

    c1 = np.zeros(length, dtype=np.int64)
    c2 = np.zeros(length, dtype=np.int64)
    if not frac_en:
        return c1, c2, np.zeros(length, dtype=np.int64)

    acc1 = 0
    acc2 = 0
    states = lfsr_states(seed, length)
    for n in range(length):
        lfsr = states[n]
        # First accumulator
        sum1 = acc1 + word_frac
        c1[n] = sum1 >> FRACTION_BITS
        residue1 = sum1 % MODULUS

        # Zero-mean dither inside the window
        offset = 0
        if dither and in_dither_window(residue1):
            offset = (lfsr % (1 << DITHER_BITS)) - DITHER_OFFSET
        stage2_in = residue1 + offset
        assert 0 <= stage2_in < MODULUS

        # Second accumulator
        sum2 = acc2 + stage2_in
        c2[n] = sum2 >> FRACTION_BITS

        acc1 = residue1
        acc2 = sum2 % MODULUS

    c2_last = np.concatenate(([0], c2[:-1]))
    y = c1 + c2 - c2_last
    return c1, c2, y


def pipeline_delay(sequence, edges=PIPELINE_EDGES):
    """Delay a sequence by edges, filling with zeros and keeping its length."""
    sequence = np.asarray(sequence, dtype=np.int64)
    filled = min(edges, sequence.size)
    return np.concatenate((np.zeros(filled, dtype=np.int64), sequence[:sequence.size - filled]))


def mash_y(word_frac, frac_en=True, seed=DEFAULT_SEED, length=1 << 16, dither=True):
    """Return y = c1 + c2 - c2 delayed as the pipeline gives it, one value per clock edge."""
    return pipeline_delay(mash_carries(word_frac, frac_en, seed, length, dither)[2])


def mash_p(word_int, word_frac, frac_en=True, seed=DEFAULT_SEED, length=1 << 16, dither=True):
    """Return the divide values p = word_int + y seen after each clock edge."""
    if not 12 <= word_int <= 20:
        raise ValueError(f"word_int {word_int} outside 12..20")
    return word_int + mash_y(word_frac, frac_en, seed, length, dither)
