import numpy as np

from model.checks import ModelError

BITS = 12
MODULUS = 1 << BITS


class Mash:
    """Bit-true copy of the MASH 1-1-1 modulator in the RTL, one call a divider clock."""

    def __init__(self, frac):
        if isinstance(frac, bool) or not isinstance(frac, (int, np.integer)):
            raise ModelError(f"frac must be an integer, not {type(frac).__name__}")
        if not 0 <= frac < MODULUS:
            raise ModelError(f"frac {frac} is outside 0 to {MODULUS - 1}")
        self.frac = int(frac)
        self.acc = [0, 0, 0]
        self.carry2_d = 0
        self.carry3_d = 0
        self.carry3_dd = 0
        self.y = 0

    def clock(self):
        """Advance one clock and return the registered output."""
        sum1 = self.acc[0] + self.frac
        sum2 = self.acc[1] + (sum1 & (MODULUS - 1))
        sum3 = self.acc[2] + (sum2 & (MODULUS - 1))
        carry1, carry2, carry3 = sum1 >> BITS, sum2 >> BITS, sum3 >> BITS

        y_next = carry1 + (carry2 - self.carry2_d) + (carry3 - 2 * self.carry3_d + self.carry3_dd)

        self.acc = [sum1 & (MODULUS - 1), sum2 & (MODULUS - 1), sum3 & (MODULUS - 1)]
        self.carry3_dd = self.carry3_d
        self.carry2_d, self.carry3_d = carry2, carry3
        self.y = y_next
        return y_next

    def run(self, count):
        return np.array([self.clock() for _ in range(count)], dtype=int)


def sequence(frac, count, skip=0):
    """Modulator outputs after reset, skipping the first skip clocks."""
    mash = Mash(frac)
    mash.run(skip)
    return mash.run(count)


def ratios(frac, int25, count, skip=0):
    """Divide ratios 24 + int25 + y, each for the divider period that follows its clock."""
    return 24 + int(int25) + sequence(frac, count, skip)
