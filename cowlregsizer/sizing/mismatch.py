import math
import re

from cowlregsizer import InputError, kit
from cowlregsizer.sizing.operating_point import ea_side_current, reference, size_of
from cowlregsizer.sizing.prereg_core import current_vgs, xhigh_length


def pelgrom(name, kit_name="sky130A"):
    """A mismatch coefficient of the kit's models_global.spice: V um for a threshold, a share um for a resistor."""
    path = kit.resolve(kit_name) / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    match = re.search(rf"^\+?\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", path.read_text(), re.M)
    if not match:
        raise InputError(f"{path}: no mismatch coefficient {name}")
    return float(match.group(1))


def mismatch_sigma(block, corner):
    """One sigma of untrimmed VOUT from mismatch, by the kit's Pelgrom coefficients, with the independent terms
    of the reference current, the beta multiplier, D0, the EA's offset and the divider added in squares."""
    process, temperature = corner.process, corner.temperature
    nfet, pfet = block.tables["nfet_01v8_lvt"], block.tables["pfet_01v8_lvt"]
    threshold = {"nfet_01v8_lvt": pelgrom("sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"),
                 "pfet_01v8_lvt": pelgrom("sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt")}
    resistor = pelgrom("sw_mm_sky130_fd_pr__res_xhigh_po")

    def sigma_vt(device, width=None):
        width = width if width is not None else size_of(device)
        return threshold[device.type] / math.sqrt(width * device.length)

    def sigma_r(width, length):
        return resistor / math.sqrt(width * length)

    core = block.core
    units = core.devices
    bias = reference(block, corner)
    ib = bias["ib"]
    vsg9 = bias["vsg9"]
    gm_id9 = pfet.look_up("GM_ID", process, temperature, units["M9"].length, 0.0, vsg9, vgs=vsg9)
    r2 = bias["r2"]
    rs_device = core.resistors["RS"]
    k1 = units["M10"].count / units["M11"].count

    # Ib over Rs: M10 against M11 moves the voltage across Rs, M8 against M9 the current ratio
    ib_share = math.hypot(math.hypot(sigma_vt(units["M10"]), sigma_vt(units["M11"])) / (ib * bias["rs"]),
                          gm_id9 * math.hypot(sigma_vt(units["M8"]), sigma_vt(units["M9"])) / math.log(k1))
    ib_share = math.hypot(ib_share, sigma_r(rs_device["width"], rs_device["length"]))
    iref_share = gm_id9 * math.hypot(sigma_vt(units["M14"]), sigma_vt(units["M9"]))
    r2_share = sigma_r(core.reference["r2_width"], core.r2_length)
    reference_sigma = math.hypot(r2 * bias["iref"] * math.sqrt(ib_share ** 2 + iref_share ** 2 + r2_share ** 2),
                                 sigma_vt(core.d0))

    ea = block.ea
    pair, mirror = ea.devices["M1"], ea.devices["M3"]
    half = ea_side_current(block, ib)
    vgs1 = current_vgs(nfet, half / pair.width, process, temperature, pair.length, 0.3, 0.2)
    vsg3 = current_vgs(pfet, half / mirror.width, process, temperature, mirror.length, 0.6)
    ratio = (pfet.look_up("GM_ID", process, temperature, mirror.length, 0.0, 0.6, vgs=vsg3)
             / nfet.look_up("GM_ID", process, temperature, pair.length, 0.2, 0.3, vgs=vgs1))
    offset = math.hypot(math.sqrt(2) * threshold[pair.type] / math.sqrt(pair.width * pair.length),
                        ratio * math.sqrt(2) * threshold[mirror.type] / math.sqrt(mirror.width * mirror.length))

    divider = block.divider
    width = block.choices.divider_width
    r1 = divider.r1(divider.middle)
    beta_share = (1 - r1 / (divider.r0 + r1)) * math.hypot(
        sigma_r(width, xhigh_length(width, divider.r0)), sigma_r(width, xhigh_length(width, r1)))
    gain = divider.gain(divider.middle)
    return math.sqrt((gain * reference_sigma) ** 2 + (gain * offset) ** 2 + (block.spec.vout * beta_share) ** 2)
