"""The trim search of the SAR logic, for checks against the transistor benches."""

BITS = 6
START_CODE = 1 << (BITS - 1)


def search(comparator, bits=BITS):
    """Successive approximation from the top bit down.

    comparator(code) is True when the output is high at that code (with the half-step
    unit on), and a trial bit is kept exactly then. Returns the final code and the
    codes visited, in order.
    """
    code = 1 << (bits - 1)
    visited = []
    for bit in range(bits - 1, -1, -1):
        code |= 1 << bit
        visited.append(code)
        if not comparator(code):
            code &= ~(1 << bit)
    return code, visited


def linear_dac_residual(offset, step, code, bits=BITS):
    """Input-referred offset left at a code of an ideal DAC centred on the mid span."""
    return offset - step * (code - ((1 << bits) - 1) / 2)


def trim(offset, step, half_step=True, bits=BITS):
    """Final code and residual for a known offset on an ideal DAC."""
    shift = step / 2 if half_step else 0.0

    def comparator(code):
        return linear_dac_residual(offset, step, code, bits) + shift > 0

    code, visited = search(comparator, bits)
    return code, linear_dac_residual(offset, step, code, bits), visited
