"""Randomized thermometer coding (RTC) rule of the encoder."""

from dataclasses import dataclass

LSB_BITS = 5
PERIOD = 4
LFSR_BITS = 16
DEFAULT_SEED = 0xACE1

# Seed of the 8-unit selection example: its first leap gives pointer 6
RING8_SEED = 0xACF1

# Input register after reset (code, rtc_en, test_en, test_sel, rtz_en)
RESET_SAMPLE = (0, False, False, 0, False)


def ring_bits(units):
    """Return W, the pointer width of a ring of units, a power of two."""
    if units < 2 or units & (units - 1):
        raise ValueError(f"ring of {units} units is not a power of two")
    return units.bit_length() - 1


def lfsr_step(state):
    """Return the next state of the x^16 + x^14 + x^13 + x^11 + 1 LFSR.

    The register shifts right and the feedback enters at bit 15, as in the RTL.
    """
    if not 0 < state < 1 << LFSR_BITS:
        raise ValueError(f"LFSR state {state:#x} is outside 1..0xffff")
    feedback = (state ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
    return (state >> 1) | (feedback << (LFSR_BITS - 1))


def lfsr_leap(state, steps):
    """Return the state after the given number of steps, which the RTL takes in one clock."""
    for step in range(steps):
        state = lfsr_step(state)
    return state


def first_pointer(seed, units):
    """Return the pointer that the first regeneration after reset takes from the seed."""
    return lfsr_leap(seed, ring_bits(units)) % units


def selected_units(count, pointer, units):
    """Return the units that a thermometer count selects from the pointer, round the ring."""
    return [(pointer + offset) % units for offset in range(count)]


def unit_mask(count, pointer, units):
    """Return the selection as an integer with bit i set when unit i is on."""
    mask = 0
    for unit in selected_units(count, pointer, units):
        mask |= 1 << unit
    return mask


@dataclass
class Output:
    unit_on: int
    bin_on: int
    rtz_on: int


class RtcEncoder:
    """One encoder as a sequence of samples, without the register latency."""

    def __init__(self, units=32, seed=DEFAULT_SEED):
        self.width = ring_bits(units)
        if not 0 < seed < 1 << LFSR_BITS:
            raise ValueError(f"seed {seed:#x} is outside 1..0xffff")
        self.units = units
        self.seed = seed
        self.reset()

    def reset(self):
        self.pointer = 0
        self.count = 0
        self.lfsr = self.seed

    def encode(self, code, rtc_en=True, test_en=False, test_sel=0, rtz_en=False):
        """Return the outputs for one sample and advance the pointer schedule.

        RTZ_EN passes to rtz_on in every mode and has no effect on the selection.
        """
        if not 0 <= code < self.units << LSB_BITS:
            raise ValueError(f"code {code} is out of range")
        count = code >> LSB_BITS
        lsbs = code & ((1 << LSB_BITS) - 1)
        rtz_on = int(bool(rtz_en))

        # Test mode selects one unit and restarts the period afterwards
        if test_en:
            if not 0 <= test_sel < self.units:
                raise ValueError(f"test_sel {test_sel} is out of range")
            self.count = 0
            return Output(1 << test_sel, 0, rtz_on)

        # Plain thermometer coding from unit 0, count cleared, LFSR held
        if not rtc_en:
            self.pointer = 0
            self.count = 0
            return Output(unit_mask(count, 0, self.units), lsbs, rtz_on)

        # Leap the LFSR W steps once a period is complete, take the new pointer
        if self.count == PERIOD:
            self.lfsr = lfsr_leap(self.lfsr, self.width)
            self.pointer = self.lfsr % self.units
            self.count = 0
        self.count += 1
        return Output(unit_mask(count, self.pointer, self.units), lsbs, rtz_on)


class RegisteredEncoder:
    """The encoder with its input and output registers, one call a CLK rising edge."""

    def __init__(self, units=32, seed=DEFAULT_SEED):
        self.rule = RtcEncoder(units=units, seed=seed)
        self.reset()

    def reset(self):
        """Clear both registers and restart the rule, as RST_N low does."""
        self.rule.reset()
        self.sample = RESET_SAMPLE
        self.output = Output(0, 0, 0)

    def clock(self, code, rtc_en=True, test_en=False, test_sel=0, rtz_en=False):
        """Load the output register from the held sample, then capture this one.

        The output returned is that of the sample captured by the previous call,
        so every sample reaches the outputs one call after its own.
        """
        self.output = self.rule.encode(*self.sample)
        self.sample = (code, rtc_en, test_en, test_sel, rtz_en)
        return self.output
