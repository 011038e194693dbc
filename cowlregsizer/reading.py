"""What the block's benches leave in their run folder, read after each run: the check that the loop regulates where a
bench measures, and the lower gain margin of the loop bench's response."""
import math
from pathlib import Path

from cowlregsizer import InputError, read_file

# the most that the tap may sit from Vref where the block regulates, in V
TAP_WINDOW = 0.015
# the vectors that a bench writes where the block regulates, in the order that it writes them
REGULATION = ("v(vin)", "v(vout)", "v(xdut.gate)", "v(xdut.tap)", "v(xdut.vref)", "v(xdut.xcore.ns)")
# the lower gain margin printed where the loop gain never crosses -180 degrees above unity, in dB
UNBOUNDED = 200.0
# the loop bench's AC sweep, in points a decade and Hz, which the sizer's prediction of the lower margin reads too
LOOP_SWEEP = {"points": 20, "start": 10, "stop": 10e9}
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
    (the core current) under floor, or VOUT or the gate of MN outside the rails. The windows follow the run's own
    Vref and VIN, never the sizer's nominal point."""
    failures = []
    for index, scale in enumerate(columns["scale"]):
        vin, vout, gate, tap, vref, drop = (columns[name][index] for name in REGULATION)
        where = f"{source} at {scale:.6g}"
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


def bench_reading(bench, folder, floor):
    """What the reading prints after a run of bench: 'name = number' lines, and a line on an unbounded margin."""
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

