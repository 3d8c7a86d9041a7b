"""PRBS generators shared by the benches and the model."""
import numpy as np

TAPS = {7: (7, 6), 9: (9, 5)}


def prbs(order, count, seed=None):
    """Return count bits of PRBS<order> as a uint8 array.

    Each bit is the XOR of the bits `tap` places back, so x^7 + x^6 + 1 gives
    b[n] = b[n-7] ^ b[n-6]. The register starts at `seed` (all ones by default).
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS{order} polynomial here")
    if count < 0:
        raise ValueError("count must not be negative")
    length, tap = TAPS[order]
    state = (1 << length) - 1 if seed is None else seed
    if not 0 < state < (1 << length):
        raise ValueError("seed must be a non-zero register value")
    history = [(state >> k) & 1 for k in range(length)]
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        bit = history[-length] ^ history[-tap]
        history.append(bit)
        bits[n] = bit
    return bits
