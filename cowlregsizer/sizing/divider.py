from dataclasses import dataclass

from cowlregsizer.sizing.prereg_core import xhigh_length, xhigh_resistance
from cowlregsizer.sizing.specification import SizingError


@dataclass
class Divider:
    r0: float
    r1_fixed: float
    lsb: float
    bits: int

    @property
    def middle(self):
        return 2 ** (self.bits - 1)

    def r1(self, code):
        return self.r1_fixed + (2 ** self.bits - 1 - code) * self.lsb

    def gain(self, code):
        """VOUT over Vref at a trim code, 1 / beta1."""
        return 1 + self.r0 / self.r1(code)

    def code_for(self, vref, target):
        return min(range(2 ** self.bits), key=lambda code: abs(vref * self.gain(code) - target))


def design_divider(spec, choices, vref_extremes, spread):
    """R0, R1 and the trim step whose lowest and highest codes just reach the target VOUT from the highest and
    lowest untrimmed VOUT, each widened by the mismatch spread, with the divider current at the middle code.

    The codes span exactly that range, so that the trim corrects the process, resistor corners and mismatch and
    nothing more: g(0) = 1 + R0 / R1(0) and g(top) = 1 + R0 / R1(top) are the lowest and highest gains needed."""
    bits = choices.trim_bits
    top = 2 ** bits - 1
    middle = 2 ** (bits - 1)
    share = spread / spec.vout
    lowest_gain = spec.vout / (vref_extremes[1] * (1 + share))
    highest_gain = spec.vout / (vref_extremes[0] * (1 - share))
    if lowest_gain <= 1:
        raise SizingError(f"prereg: trim check fails: Vref of up to {vref_extremes[1]:.3f} V and a spread of "
                          f"{spread * 1000:.0f} mV leave no divider that brings VOUT down to {spec.vout:g} V")
    total = spec.vout / choices.divider_current
    r1_bottom, r1_top = 1 / (lowest_gain - 1), 1 / (highest_gain - 1)
    r0 = total / (1 + r1_top + (top - middle) / top * (r1_bottom - r1_top))
    lsb = r0 * (r1_bottom - r1_top) / top
    return Divider(r0, r0 * r1_top, lsb, bits)


def resistor_sizes(block):
    width = block.choices.divider_width
    divider = block.divider
    values = {"R0": (width, divider.r0), "R1": (width, divider.r1_fixed), **block.resistors}
    for bit in range(divider.bits):
        values[f"RT{bit}"] = (width, divider.lsb * 2 ** bit)
    sizes = {}
    for name, (resistor_width, ohms) in values.items():
        length = round(xhigh_length(resistor_width, ohms), 3)
        sizes[name] = {"width": resistor_width, "length": length,
                       "ohms": round(xhigh_resistance(resistor_width, length), 1)}
    return sizes
