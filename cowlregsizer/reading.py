"""What the block's benches leave in their run folder, read after each run: the check that the loop regulates where a
bench measures, the lower gain margin of the loop bench's response, the EN-low state of the leak bench, and the
settling, peak and releases of the startup bench's starts."""
import math
from pathlib import Path

from cowlregsizer import InputError, read_file

# the most that the tap may sit from Vref where the block regulates, in V
TAP_WINDOW = 0.015
# the vectors that a bench writes where the block regulates, in the order that it writes them
REGULATION = ("v(vin)", "v(vout)", "v(xdut.gate)", "v(xdut.tap)", "v(xdut.vref)", "v(xdut.xcore.ns)", "v(xdut.run)")
# the lower gain margin printed where the loop gain never crosses -180 degrees above unity, in dB
UNBOUNDED = 200.0
# the loop bench's AC sweep, in points a decade and Hz, which the sizer's prediction of the lower margin reads too
LOOP_SWEEP = {"points": 20, "start": 10, "stop": 10e9}
# the EN-low state: the most that the gate of MN may sit above VSS, in V, and the drop across Rs under which the core
# counts as off, as a share of the least design drop
GATE_OFF = 0.01
CORE_OFF_SHARE = 0.02
ENLOW = ("v(vin)", "v(vout)", "v(xdut.gate)", "v(xdut.xcore.ns)")
# a start's record: the regulation vectors, then EN and run
START = REGULATION + ("v(en)",)
# the band around the target that a start settles into, as a share of the target
BAND = 0.02
# the startup bench's supply starts: VIN ramped from zero in 50 us and in 1 ms with EN tied to it, and a dip of VIN
# and EN together after the start from zero
SUPPLY_STARTS = ("ramp50u", "ramp1m", "dip")
# the loop gain's vectors, after the frequency
LOOP = ("loop_real", "loop_imag")
# how far from 180 degrees the loop gain's phase may lie at the lowest frequency for that point to stand for DC
DC_PHASE = 10.0


def read_columns(path, names):
    """The columns of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames: the scale and the named
    vectors, each a list of numbers. A missing file, vector or number, or a ragged row, is an input error."""
    path = Path(path)
    lines = [line.split() for line in read_file(path).splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise InputError(f"{path}: no vector {', '.join(missing)}")
    if not rows:
        raise InputError(f"{path}: no rows under the header")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise InputError(f"{path}: line {number} has {len(row)} values for {len(header)} vectors")
        for name, word in zip(header, row):
            try:
                value = float(word)
            except ValueError:
                raise InputError(f"{path}: line {number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise InputError(f"{path}: line {number}: {name} is {word}")
            columns[name].append(value)
    return {"scale": columns[header[0]], **{name: columns[name] for name in names}}


def regulation_failures(columns, floor, source):
    """Each point where the block does not regulate: the tap more than TAP_WINDOW from Vref, the drop across Rs
    (the core current) under floor, VOUT or the gate of MN outside the rails, or run under half of VIN (the
    start-up hold not released). The windows follow the run's own Vref and VIN, never the sizer's nominal point."""
    failures = []
    for index, scale in enumerate(columns["scale"]):
        vin, vout, gate, tap, vref, drop, run = (columns[name][index] for name in REGULATION)
        where = f"{source} at {scale:.6g}"
        if run < vin / 2:
            failures.append(f"{where}: run is {run:.4g} V, under half of VIN, so the start-up hold has not "
                            f"released")
        if abs(tap - vref) > TAP_WINDOW:
            failures.append(f"{where}: the tap sits {1e3 * (tap - vref):+.1f} mV from Vref, outside "
                            f"+-{1e3 * TAP_WINDOW:g} mV")
        if drop < floor:
            failures.append(f"{where}: the drop across Rs is {1e3 * drop:.2f} mV, under half its design value "
                            f"({1e3 * floor:.2f} mV)")
        for name, value in (("VOUT", vout), ("the gate of MN", gate)):
            if not 0.0 < value < vin:
                failures.append(f"{where}: {name} is {value:.4g} V, outside the rails (0 to {vin:.4g} V)")
    return failures


def check_regulation(folder, floor):
    """Every regulation file that a bench wrote in folder, held to the windows; returns the number of points read.
    A folder with no such file fails, since a bench that starts from an operating point always writes one."""
    folder = Path(folder)
    paths = sorted(folder.glob("regulation-*"))
    if not paths:
        raise InputError(f"{folder}: no regulation file; the bench checked no point")
    failures, points = [], 0
    for path in paths:
        columns = read_columns(path, REGULATION)
        failures += regulation_failures(columns, floor, path.name)
        points += len(columns["scale"])
    if failures:
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        raise InputError(f"{folder}: the loop does not regulate: {failures[0]}{more}")
    return points


def _phase(real, imag):
    return math.degrees(math.atan2(imag, real))


def gain_margin_low(frequencies, real, imag):
    """The lower gain margin in dB, and the frequency where it is read: the least magnitude above unity at which the
    loop gain crosses -180 degrees (the negative real axis). The response at its lowest frequency stands for DC, so a
    loop gain that starts negative and real counts there. Where there is no such crossing the margin is unbounded,
    and UNBOUNDED is returned with no frequency."""
    if not len(frequencies) == len(real) == len(imag) or len(frequencies) < 2:
        raise InputError("loop gain: the response needs two points or more, with a real and an imaginary part each")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise InputError("loop gain: the frequencies do not rise")
    if frequencies[0] <= 0:
        raise InputError("loop gain: the lowest frequency is not above 0 Hz")
    found = []
    if real[0] < 0 and abs(_phase(real[0], imag[0])) >= 180.0 - DC_PHASE:
        found.append((math.hypot(real[0], imag[0]), frequencies[0]))
    for index in range(len(frequencies) - 1):
        a, b = imag[index], imag[index + 1]
        if (a > 0) == (b > 0) or a == b:
            continue
        share = a / (a - b)
        re_cross = real[index] + share * (real[index + 1] - real[index])
        if re_cross >= 0:
            continue
        frequency = frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** share
        found.append((abs(re_cross), frequency))
    above = [(magnitude, frequency) for magnitude, frequency in found if magnitude > 1.0]
    if not above:
        return UNBOUNDED, None
    magnitude, frequency = min(above)
    return 20 * math.log10(magnitude), frequency


def read_gain_margin_low(folder):
    """gain_margin_low from the loop gain that the loop bench wrote in folder."""
    columns = read_columns(Path(folder) / "loop-gain", LOOP)
    return gain_margin_low(columns["scale"], columns["loop_real"], columns["loop_imag"])


def bench_reading(bench, folder, floor, target=None, vin_low=None):
    """What the reading prints after a run of bench: 'name = number' lines, and comment lines. floor is half the
    least design drop across Rs, target the specification's VOUT, which the EN-low state stays under, and vin_low
    the least VIN of the specification, from which a supply start is timed."""
    if bench == "leak":
        return [f"enlow_points = {check_enlow(folder, 2 * floor, target)}"]
    if bench == "startup":
        return startup_reading(folder, floor, vin_low)
    lines = [f"regulated_points = {check_regulation(folder, floor)}"]
    if bench == "loop":
        margin, frequency = read_gain_margin_low(folder)
        if frequency is None:
            lines.append(f"* the loop gain never crosses -180 degrees above unity, so the lower gain margin is "
                         f"unbounded and printed as {UNBOUNDED:g} dB")
        lines.append(f"gain_margin_low = {margin:.4g}")
        if frequency is not None:
            lines.append(f"gain_margin_low_frequency = {frequency:.4g}")
    return lines


def enlow_failures(columns, off_drop, target, source):
    """Each point where the block is not in its EN-low state: the gate of MN above GATE_OFF, the drop across Rs (the
    core current) at off_drop or more, or VOUT outside 0 to target."""
    failures = []
    for index, scale in enumerate(columns["scale"]):
        vin, vout, gate, drop = (columns[name][index] for name in ENLOW)
        where = f"{source} at {scale:.6g}"
        if gate > GATE_OFF:
            failures.append(f"{where}: the gate of MN is {1e3 * gate:.1f} mV, not held at VSS (at most "
                            f"{1e3 * GATE_OFF:g} mV)")
        if drop >= off_drop:
            failures.append(f"{where}: the drop across Rs is {1e3 * drop:.3f} mV, so the core is not off (under "
                            f"{1e3 * off_drop:.3f} mV)")
        if not 0.0 < vout < target:
            failures.append(f"{where}: VOUT rests at {vout:.4g} V, outside 0 to its target {target:g} V")
    return failures


def check_enlow(folder, design_drop, target):
    """The leak bench's resting point held to the EN-low state; returns the number of points read."""
    columns = read_columns(Path(folder) / "enlow-rest", ENLOW)
    failures = enlow_failures(columns, CORE_OFF_SHARE * design_drop, target, "enlow-rest")
    if failures:
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        raise InputError(f"{folder}: not in the EN-low state: {failures[0]}{more}")
    return len(columns["scale"])


def crossing_time(times, values, level, start=0):
    """The first time from index start at which values rise through level, by linear interpolation, or None."""
    for index in range(max(start, 1), len(times)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def settling_time(times, vout, target, enable, band=BAND):
    """The time from enable after which VOUT stays within band of target, by linear interpolation at the band's
    edge; None where the last point lies outside the band."""
    width = band * target
    outside = [index for index, value in enumerate(vout) if times[index] >= enable and abs(value - target) > width]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(vout) - 1:
        return None
    edge = target + (width if vout[last] > target else -width)
    share = (edge - vout[last]) / (vout[last + 1] - vout[last])
    return times[last] + share * (times[last + 1] - times[last]) - enable


def release_count(run, level):
    """The rises of run through level over the record."""
    return sum(1 for earlier, later in zip(run, run[1:]) if earlier < level <= later)


def read_start(path, target, floor):
    """A start's figures from its record: the settling time in s (None where it never settles or where the loop does
    not regulate at its end), the peak of VOUT, the releases, and what its end lacks for regulation."""
    return start_figures(read_columns(path, START), target, floor, Path(path).name)


def start_figures(columns, target, floor, source):
    times = columns["scale"]
    en, vin = columns["v(en)"], columns["v(vin)"]
    enable = crossing_time(times, en, vin[-1] / 2)
    if enable is None:
        raise InputError(f"{source}: EN never rises through half of VIN")
    end = {name: [values[-1]] for name, values in columns.items()}
    failures = regulation_failures(end, floor, source)
    settle = settling_time(times, columns["v(vout)"], target, enable)
    return {"settle": None if failures else settle, "peak": max(columns["v(vout)"]),
            "releases": release_count(columns["v(xdut.run)"], vin[-1] / 2), "enable": enable,
            "length": times[-1] - enable, "failures": failures}


def split_dip(columns, source):
    """The start from zero and the dip that follows it in the same record: the dip begins where VIN first falls
    under 99 % of its starting value, and keeps its times."""
    vin = columns["v(vin)"]
    index = next((index for index in range(1, len(vin)) if vin[index] < 0.99 * vin[0]), None)
    if index is None:
        raise InputError(f"{source}: VIN never dips")
    return ({name: values[:index] for name, values in columns.items()},
            {name: values[index - 1:] for name, values in columns.items()})


def supply_releases(vin, run):
    """The indices at which run rises through half of VIN, VIN read at each point, since it moves in a supply
    start."""
    return [index for index in range(1, len(run)) if run[index - 1] < vin[index - 1] / 2 and run[index] >= vin[index] / 2]


def join_parts(paths):
    """The records of a supply start's parts as one, each part's time shifted by where the one before ended."""
    joined, offset = None, 0.0
    for path in paths:
        columns = read_columns(path, START)
        if joined is None:
            joined = {name: list(values) for name, values in columns.items()}
        else:
            for name, values in columns.items():
                joined[name] += [value + offset for value in values] if name == "scale" else values
        offset = joined["scale"][-1]
    return joined


def read_supply(paths, target, floor, vin_low):
    """A supply start's figures, EN following VIN: the settling time from VIN rising through vin_low (zero where
    VOUT is inside the band from then on; None where it never settles or the loop does not regulate at the end), the
    peak, the releases with VIN at each, and what its end lacks for regulation."""
    return supply_figures(join_parts(paths), target, floor, vin_low, Path(paths[0]).name.rsplit("-", 1)[0])


def supply_figures(columns, target, floor, vin_low, label):
    times, vin = columns["scale"], columns["v(vin)"]
    enable = crossing_time(times, vin, vin_low)
    if enable is None:
        raise InputError(f"{label}: VIN never rises through {vin_low:g} V")
    end = {name: [values[-1]] for name, values in columns.items()}
    failures = regulation_failures(end, floor, label)
    settle = settling_time(times, columns["v(vout)"], target, enable)
    releases = supply_releases(vin, columns["v(xdut.run)"])
    return {"settle": None if failures else settle, "peak": max(columns["v(vout)"]), "releases": len(releases),
            "release_vins": [vin[index] for index in releases], "enable": enable, "length": times[-1] - enable,
            "failures": failures}


def startup_reading(folder, floor, vin_low):
    """What the startup bench prints, from its target point, its two EN starts and its supply starts: t_settle is
    the longest of the start from zero and the supply starts, in us, where a start that never settles prints the
    run's length after its EN edge or VIN's passing of vin_low (past the limit); t_settle_restart the start from the
    EN-low state; the greatest peak of all; and the releases, where a start that does not release exactly once
    wins over one that does."""
    folder = Path(folder)
    lines = []
    target_columns = read_columns(folder / "regulation-target", REGULATION)
    target = target_columns["v(vout)"][-1]
    missing = regulation_failures(target_columns, floor, "regulation-target")
    for path in sorted(folder.glob("regulation-trim-*")):
        missing += regulation_failures(read_columns(path, REGULATION), floor, path.name)
    zero, dip = split_dip(read_columns(folder / "start-zero", START), "start-zero")
    starts = {"zero": start_figures(zero, target, floor, "start-zero"),
              "enlow": read_start(folder / "start-enlow", target, floor)}
    for label in SUPPLY_STARTS:
        if label == "dip":
            starts[label] = supply_figures(dip, target, floor, vin_low, "the dip after start-zero")
            continue
        parts = sorted(folder.glob(f"supply-{label}-*"))
        if not parts:
            raise InputError(f"{folder}: no record of the supply start {label}")
        starts[label] = read_supply(parts, target, floor, vin_low)
    if missing:
        lines.append(f"* the block does not regulate where the bench sets its target ({missing[0]}), so no start "
                     f"settles against it")
    for label, start in starts.items():
        if start["failures"]:
            lines.append(f"* the start {label} does not regulate at its end: {start['failures'][0]}")
        if missing or start["settle"] is None:
            lines.append(f"* the start {label} never settles within {100 * BAND:g} % of {target:.4g} V; printed as "
                         f"the run's length after it begins")
            start["settle"] = start["length"]
        if "release_vins" in start:
            vins = ", ".join(f"{value:.3f}" for value in start["release_vins"]) or "none"
            lines.append(f"* the start {label} releases at VIN {vins} V")
    timed = ("zero",) + SUPPLY_STARTS
    counts = [starts[label]["releases"] for label in ("zero", "enlow") + SUPPLY_STARTS]
    releases = next((count for count in counts if count != 1), 1)
    lines += [f"vout_target = {target:.6g}",
              f"t_settle = {1e6 * max(starts[label]['settle'] for label in timed):.4g}",
              f"t_settle_restart = {1e6 * starts['enlow']['settle']:.4g}",
              f"vout_peak = {max(start['peak'] for start in starts.values()):.6g}",
              f"vout_peak_zero = {starts['zero']['peak']:.6g}",
              f"vout_peak_restart = {starts['enlow']['peak']:.6g}",
              f"releases = {releases}",
              f"releases_zero = {starts['zero']['releases']}",
              f"releases_restart = {starts['enlow']['releases']}"]
    for label in SUPPLY_STARTS:
        start = starts[label]
        lines += [f"t_settle_{label} = {1e6 * start['settle']:.4g}", f"vout_peak_{label} = {start['peak']:.6g}",
                  f"releases_{label} = {start['releases']}"]
        if start["release_vins"]:
            lines.append(f"release_vin_{label} = {start['release_vins'][0]:.4g}")
    return lines
