import numpy as np

# TRIM WINDOW
# rtl/offset_trim.sv skips the first cycles while the integrator leaves its clamp, then weighs b over a
# triangle window (1, 2, ..., 16, 16, ..., 1), which two accumulators build.
SETTLE_CYCLES = 6
WINDOW_CYCLES = 32
WEIGHTS = np.minimum(np.arange(1, WINDOW_CYCLES + 1), np.arange(WINDOW_CYCLES, 0, -1))
WEIGHT_SUM = int(WEIGHTS.sum())     # 272

# The offset is o = 256 (2 S / 272 - 1) in 1/256 units. The logic takes 512 / 272 as 241 / 128, which
# is 0.02 % high, an eighth of an o step at the window's full count.
SCALE = 241
SHIFT = 7
CYCLES = SETTLE_CYCLES + WINDOW_CYCLES
LIMIT = 192          # o is held within 3/4 of t_lsb, as rtl/offset_trim.sv holds it


def weighted_ones(bits):
    """S, the window's weights summed over the cycles whose bit is 1."""
    bits = np.asarray(bits)
    if bits.shape != (WINDOW_CYCLES,):
        raise ValueError(f"{bits.size} bits for a window of {WINDOW_CYCLES}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits other than 0 and 1")
    return int(np.dot(WEIGHTS, bits.astype(int)))


def measured_from_sum(weighted):
    """o in 1/256 units from S as the logic rounds it, before the limit."""
    if not 0 <= weighted <= WEIGHT_SUM:
        raise ValueError(f"weighted sum {weighted} outside 0 to {WEIGHT_SUM}")
    return ((SCALE * int(weighted) + (1 << (SHIFT - 1))) >> SHIFT) - 256


def offset_from_sum(weighted):
    """o in 1/256 units from S, exactly as the logic rounds and limits it."""
    return min(max(measured_from_sum(weighted), -LIMIT), LIMIT)


def offset(bits):
    """o in 1/256 units from the window's 32 bits, the settling cycles already left out."""
    return offset_from_sum(weighted_ones(bits))


def density(offset_code):
    """The density of ones that o stands for."""
    return (1 + offset_code / 256) / 2
