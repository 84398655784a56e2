"""Energy per bit from the supply currents of a transient run."""
import numpy as np


def per_bit(time, supplies, start, stop, bit_rate):
    """Energy per bit in joules: mean power of the supplies between start and stop over the bit rate.

    supplies maps a name to (volts, amperes drawn from the supply): both arrays, or volts a number.
    A supply that gives power back over the window is an error (a sign slip).
    """
    time = np.asarray(time, float)
    if not supplies:
        raise ValueError("no supply to count")
    if stop <= start or start < time[0] or stop > time[-1] or bit_rate <= 0:
        raise ValueError("the window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    total = 0.0
    for name, (volts, amperes) in supplies.items():
        amperes = np.asarray(amperes, float)
        volts = np.broadcast_to(np.asarray(volts, float), amperes.shape)
        if amperes.shape != time.shape or not np.isfinite(amperes).all() or not np.isfinite(volts).all():
            raise ValueError(f"the current of {name} is missing or garbled")
        power = np.trapezoid(np.interp(grid, time, volts * amperes), grid) / (stop - start)
        if power < 0:
            raise ValueError(f"{name} delivers power back ({power:.3g} W): its current has the wrong sign")
        total += power
    return total / bit_rate
