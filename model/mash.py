# ----------------------------------------------------------------------------
# mash.py    Bit-exact copy of fujor_mash and fujor_lfsr
# ----------------------------------------------------------------------------
"""Cycle model of the divider-domain modulator. Each call of step() is one
rising edge of the divider output and returns the registered modulus."""

import argparse
import sys

LFSR_SEED = 0x01
RESET_MODULUS = 14


def _field(name, value, bits):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << bits:
        raise ValueError(f"{name} must be an integer of {bits} bits, not {value!r}")
    return value


class Lfsr:
    """x^8 + x^6 + x^5 + x^4 + 1, shifted towards the MSB, output at bit 7."""

    def __init__(self):
        self.state = LFSR_SEED

    @property
    def dither(self):
        return self.state >> 7 & 1

    def step(self):
        state = self.state
        feedback = (state >> 7 ^ state >> 5 ^ state >> 4 ^ state >> 3) & 1
        self.state = (state << 1 | feedback) & 0xFF


class Mash:
    """MASH 1-1-1 with the LFSR as carry-in of the second stage."""

    def __init__(self, L, K, dither_en):
        self.L, self.K, self.dither_en = L, K, dither_en
        self.reset()

    @property
    def L(self):
        return self._L

    @L.setter
    def L(self, value):
        self._L = _field("L", value, 5)

    @property
    def K(self):
        return self._K

    @K.setter
    def K(self, value):
        self._K = _field("K", value, 8)

    @property
    def dither_en(self):
        return self._dither_en

    @dither_en.setter
    def dither_en(self, value):
        self._dither_en = _field("dither_en", int(value) if isinstance(value, bool) else value, 1)

    def reset(self):
        self.lfsr = Lfsr()
        self.error = [0, 0, 0]
        self.carry2_last = self.carry3_last = self.carry3_before = 0
        self.modulus = RESET_MODULUS

    def state(self):
        """Everything that the next edge depends on, for period searches."""
        return (*self.error, self.carry2_last, self.carry3_last, self.carry3_before, self.lfsr.state)

    def residue(self):
        """Counts still held in the differentiators: the sum of y over the
        cycles so far equals the first stage's carries plus this."""
        return self.carry2_last + self.carry3_last - self.carry3_before

    def step(self):
        # integer mode
        if self.K == 0:
            self.error = [0, 0, 0]
            self.carry2_last = self.carry3_last = self.carry3_before = 0
            self.modulus = self.L
            return self.modulus

        # accumulators
        carry_in = self.dither_en & self.lfsr.dither
        sum1 = self.error[0] + self.K
        sum2 = self.error[1] + (sum1 & 0xFF) + carry_in
        sum3 = self.error[2] + (sum2 & 0xFF)
        carry1, carry2, carry3 = sum1 >> 8, sum2 >> 8, sum3 >> 8

        # noise cancellation
        y = carry1 + carry2 - self.carry2_last + carry3 - 2 * self.carry3_last + self.carry3_before
        self.modulus = (self.L + y) & 0x1F

        # registers
        self.error = [sum1 & 0xFF, sum2 & 0xFF, sum3 & 0xFF]
        self.carry3_before = self.carry3_last
        self.carry2_last, self.carry3_last = carry2, carry3
        if self.dither_en:
            self.lfsr.step()
        return self.modulus


def sequence(L, K, dither_en, cycles):
    """Moduli on the first `cycles` divider edges after reset."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 0:
        raise ValueError(f"cycles must be a count, not {cycles!r}")
    mash = Mash(L, K, dither_en)
    return [mash.step() for _ in range(cycles)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the modulus on each divider edge after reset.")
    parser.add_argument("--L", type=int, default=14)
    parser.add_argument("--K", type=int, default=128)
    parser.add_argument("--dither", type=int, choices=(0, 1), default=1)
    parser.add_argument("cycles", type=int)
    args = parser.parse_args(argv)
    try:
        moduli = sequence(args.L, args.K, args.dither, args.cycles)
    except ValueError as error:
        parser.error(str(error))
    sys.stdout.write("".join(f"{modulus}\n" for modulus in moduli))


if __name__ == "__main__":
    main()
