"""Maitrim product description"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Product:
    """Bit split, currents and clock of one DAC of the family.

    The units are the thermometer-coded MSB cells of the RTC ring, and the binary cells
    carry the LSBs, bit 0 the smallest. Every unit and binary cell is always steered to
    one output, and the last unit stays on OUTN at full scale.
    """

    name: str
    units: int
    binary_bits: int
    unit_a: float = 32e-6
    period_s: float = 20e-9

    @property
    def codes(self):
        return self.units << self.binary_bits

    @property
    def full_code(self):
        return self.codes - 1

    @property
    def cells(self):
        return self.units + self.binary_bits

    @property
    def lsb_a(self):
        return self.unit_a / (1 << self.binary_bits)

    @property
    def full_scale_a(self):
        return self.full_code * self.lsb_a

    @property
    def array_a(self):
        """Current that the array draws from both outputs together, whatever the code."""
        return self.units * self.unit_a + ((1 << self.binary_bits) - 1) * self.lsb_a

    def binary_a(self, bit):
        return self.lsb_a * (1 << bit)


MAITRIM = Product("maitrim", units=32, binary_bits=5)
