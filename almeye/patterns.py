"""Test patterns and Gray code."""


def _lfsr(count, state, width, tap, final=False):
    # Fibonacci LFSR. The bit sent is bit (width-1) xor bit (tap-1) of the state, and it shifts into bit 0.
    # So the first bit out of PRBS7 is bit 6 xor bit 5 of the start state (0 from 0x7F), and a checker can
    # seed its register from the received stream.
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {count!r}")
    mask = (1 << width) - 1
    if isinstance(state, bool) or not isinstance(state, int) or not 0 < state <= mask:
        raise ValueError(f"PRBS{width} state must be a non-zero {width}-bit integer, not {state!r}")
    bits = []
    for _ in range(count):
        bit = ((state >> (width - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return state if final else bits


def prbs7(count, state=0x7F):
    """count bits of x^7 + x^6 + 1 from state."""
    return _lfsr(count, state, 7, 6)


def prbs15(count, state=0x7FFF):
    """count bits of x^15 + x^14 + 1 from state."""
    return _lfsr(count, state, 15, 14)


def prbs7_state(shift, state=0x7F):
    """The PRBS7 state whose sequence is the one from state, shift bits later."""
    return _lfsr(shift, state, 7, 6, final=True)


def gray(code):
    """Gray code of a non-negative integer."""
    if isinstance(code, bool) or not isinstance(code, int) or code < 0:
        raise ValueError(f"code must be a non-negative integer, not {code!r}")
    return code ^ (code >> 1)


def gray_to_binary(code):
    """Binary value of a Gray code."""
    if isinstance(code, bool) or not isinstance(code, int) or code < 0:
        raise ValueError(f"code must be a non-negative integer, not {code!r}")
    value = code
    shift = code >> 1
    while shift:
        value ^= shift
        shift >>= 1
    return value
