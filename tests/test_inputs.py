import hashlib
import re
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from cowlregsizer import InputError
from cowlregsizer.sizing import operating_point, prereg_core, prereg_ea, specification
from cowlregsizer.tables import lookup

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "prereg.toml"
LIMITS = ROOT / "signoff" / "prereg.limits.toml"
SIZING = ROOT / "build" / "prereg" / "sizing.json"
TABLES = ROOT / "build" / "tables"


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


@pytest.fixture
def project(tmp_path):
    """The specification and its limits in a folder of their own, and a build folder that holds the tables and an
    earlier sizing.json."""
    assert SIZING.is_file(), f"{SIZING} is missing: run make size first"
    (tmp_path / "spec").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(SPEC, tmp_path / "spec")
    shutil.copy(LIMITS, tmp_path / "signoff")
    (tmp_path / "build" / "prereg").mkdir(parents=True)
    (tmp_path / "build" / "tables").symlink_to(TABLES)
    shutil.copy(SIZING, tmp_path / "build" / "prereg")
    return tmp_path


def size_command(spec="spec/prereg.toml"):
    return [sys.executable, "-m", "cowlregsizer", "--build", "build", "size", spec]


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new))


def one_line_refusal(result, message):
    """A run that stopped with exit 2 and one line naming the file and field, with no traceback."""
    lines = result.stderr.splitlines()
    assert result.returncode == 2, result.stderr
    assert len(lines) == 1 and lines[0].startswith("cowlregsizer: "), result.stderr
    assert re.search(message, lines[0]), lines[0]


# the cases of a probe of `cowlregsizer size` with bad inputs, each run as a user runs it
@pytest.mark.parametrize("old, new, message", [
    ("phase_margin = 55.0", "phase_margin = -55.0",
     r"spec/prereg\.toml: targets\.phase_margin: -55 deg is out of range \(above 0 and at most 180 deg\)"),
    ("phase_margin = 55.0", "phase_margn = 70.0", r"spec/prereg\.toml: targets\.phase_margn: unknown key"),
    ("temperatures = [-40, 27, 85]", 'temperatures = "27"',
     r"spec/prereg\.toml: conditions\.temperatures: '27' is not a list of numbers"),
    ("vin = 3.0", "vin = 30.0",
     r"spec/prereg\.toml: conditions\.vin: 30 V is out of range \(at least 2\.2 and at most 3\.6 V, the "
     r"specification's range in signoff/prereg\.limits\.toml\)"),
    ("temperatures = [-40, 27, 85]", "temperatures = [-40, 200, 85]",
     r"spec/prereg\.toml: conditions\.temperatures\[1\]: 200 C is out of range \(at least -40 and at most 85 C, "
     r"the range of the nfet_01v8_lvt table\)"),
    ("quiescent_current = 28.5e-6", "quiescent_current = -27e-6",
     r"spec/prereg\.toml: targets\.quiescent_current: -2\.7e-05 A is out of range \(above 0 and at most 3e-05 A"),
], ids=["negative_phase_margin", "misspelt_key", "temperatures_as_text", "vin_30", "temperature_200",
        "negative_quiescent_current"])
def test_bad_specification_is_refused(project, old, new, message):
    before = digest(project / "build" / "prereg" / "sizing.json")
    edit(project / "spec" / "prereg.toml", old, new)
    result = subprocess.run(size_command(), cwd=project, capture_output=True, text=True, timeout=600)
    one_line_refusal(result, message)
    assert digest(project / "build" / "prereg" / "sizing.json") == before


@pytest.mark.parametrize("argument, message", [
    ("spec", r"^cowlregsizer: spec: a folder, not a file$"),
    ("spec/binary.toml", r"^cowlregsizer: spec/binary\.toml: not a text file$"),
    ("spec/absent.toml", r"^cowlregsizer: spec/absent\.toml: no such file$"),
])
def test_specification_that_is_no_file_is_refused(project, argument, message):
    (project / "spec" / "binary.toml").write_bytes(b"\xff\xfe\x00limits")
    before = digest(project / "build" / "prereg" / "sizing.json")
    result = subprocess.run(size_command(argument), cwd=project, capture_output=True, text=True, timeout=600)
    one_line_refusal(result, message)
    assert digest(project / "build" / "prereg" / "sizing.json") == before


def test_interrupt_ends_with_one_line(project):
    before = digest(project / "build" / "prereg" / "sizing.json")
    process = subprocess.Popen(size_command(), cwd=project, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True)

    # the interrupt is sent once the sizer says it has started, so that it lands inside the sizing
    first = process.stdout.readline()
    assert first.startswith("prereg: sizing from spec/prereg.toml"), first
    process.send_signal(signal.SIGINT)
    _, error = process.communicate(timeout=600)
    assert process.returncode == 130, error
    assert error.splitlines() == ["cowlregsizer: size interrupted; every output it had not finished is left as it "
                                  "was"], error
    assert digest(project / "build" / "prereg" / "sizing.json") == before


def test_write_cut_short_keeps_the_earlier_sizing(project):
    # a file-size limit under the size of sizing.json stands in for a full disk: the write fails part of the way
    sizing = project / "build" / "prereg" / "sizing.json"
    before = digest(sizing)
    limit = sizing.stat().st_size // 2

    def limited():
        resource.setrlimit(resource.RLIMIT_FSIZE, (limit, limit))

    result = subprocess.run(size_command(), cwd=project, capture_output=True, text=True, timeout=600,
                            preexec_fn=limited)
    one_line_refusal(result, r"build/prereg/sizing\.json: not written \(File too large\)")
    assert digest(sizing) == before
    assert sorted(path.name for path in sizing.parent.iterdir()) == ["sizing.json"]


def test_sizing_file_holds_no_absolute_path():
    text = SIZING.read_text()
    assert '"limits": "signoff/prereg.limits.toml"' in text
    assert str(ROOT) not in text


@pytest.fixture
def spec_copy(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(LIMITS, tmp_path / "signoff")
    path = tmp_path / "spec" / "prereg.toml"
    shutil.copy(SPEC, path)
    return path


# each range just past its bound and just inside it
@pytest.mark.parametrize("old, new, message", [
    ("phase_margin = 55.0", "phase_margin = 0.0", r"targets\.phase_margin: 0 deg is out of range \(above 0"),
    ("phase_margin = 55.0", "phase_margin = 180.1", r"targets\.phase_margin: 180\.1 deg is out of range"),
    ("phase_margin = 55.0", "phase_margin = 44.9",
     r"targets\.phase_margin: 44\.9 deg is out of range \(at least 45 deg, the specification's phase_margin row"),
    ("phase_margin = 55.0", "phase_margin = 45.0", None),
    ("quiescent_current = 28.5e-6", "quiescent_current = 30.1e-6",
     r"targets\.quiescent_current: 3\.01e-05 A is out of range \(above 0 and at most 3e-05 A"),
    ("quiescent_current = 28.5e-6", "quiescent_current = 30e-6", None),
    ("quiescent_current = 28.5e-6", "quiescent_current = 0.0", r"targets\.quiescent_current: 0 A is out of range"),
    ("window_margin = 0.100", "window_margin = 0.0", r"targets\.window_margin: 0 V is out of range"),
    ("window_margin = 0.100", "window_margin = 1.14", r"targets\.window_margin: 1\.14 V is out of range"),
    ("m6_headroom = 0.300", "m6_headroom = 2.2", r"targets\.m6_headroom: 2\.2 V is out of range \(above 0 and "
                                                 r"under 2\.2 V\)"),
    ("m6_headroom = 0.300", "m6_headroom = 2.19", None),
    ("crossing_vout = 0.5", "crossing_vout = 1.14", r"targets\.crossing_vout: 1\.14 V is out of range"),
    ("crossing_headroom = 0.100", "crossing_headroom = 0.5",
     r"targets\.crossing_headroom: 0\.5 V is out of range \(above 0 and under 0\.5 V\)"),
    ("vin = 3.0", "vin = 2.19", r"conditions\.vin: 2\.19 V is out of range"),
    ("vin = 3.0", "vin = 2.2", None),
    ("vin = 3.0", "vin = 3.61", r"conditions\.vin: 3\.61 V is out of range"),
    ("vin = 3.0", "vin = 3.6", None),
    ("line_load = 1.0e-3", "line_load = 0.99e-4", r"conditions\.line_load: 9\.9e-05 A is out of range"),
    ("line_load = 1.0e-3", "line_load = 5.01e-3", r"conditions\.line_load: 0\.00501 A is out of range"),
    ("line_load = 1.0e-3", "line_load = 5e-3", None),
    ("trim_temperature = 27", "trim_temperature = -274", r"conditions\.trim_temperature: -274 C is out of range"),
    ("temperatures = [-40, 27, 85]", "temperatures = []", r"conditions\.temperatures: \[\] is not a list"),
    ("temperatures = [-40, 27, 85]", 'temperatures = [-40, "27"]',
     r"conditions\.temperatures\[1\]: '27' is not a number"),
    ("temperatures = [-40, 27, 85]", "temperatures = [27, 27]", r"conditions\.temperatures: \[27\.0, 27\.0\] repeats"),
    ("[conditions]", "colour = 1\n[conditions]", r"prereg\.toml: colour: unknown key"),
    ("vin = 3.0", "vin = 3.0\nvinn = 3.0", r"conditions\.vinn: unknown key"),
    ("vin = 3.0\n", "", r"conditions\.vin: missing"),
    ('kit = "sky130A"', 'kit = 130', r"prereg\.toml: kit: missing or not a string"),
    ("[targets]", "[targets.extra]\n[targets]", r"targets\.extra: unknown key"),
])
def test_specification_field_at_its_bounds(spec_copy, old, new, message):
    edit(spec_copy, old, new)
    if message is None:
        specification.load_spec(spec_copy)
    else:
        with pytest.raises(InputError, match=message):
            specification.load_spec(spec_copy)


def test_limits_named_relative_to_the_specification(spec_copy):
    spec = specification.load_spec(spec_copy)
    assert spec.limits == spec_copy.parent.parent / "signoff" / "prereg.limits.toml"
    edit(spec_copy, 'limits = "../signoff/prereg.limits.toml"', 'limits = "signoff/prereg.limits.toml"')
    with pytest.raises(InputError, match=r"spec/signoff/prereg\.limits\.toml: no such file"):
        specification.load_spec(spec_copy)


@pytest.fixture
def choices_copy(tmp_path):
    path = tmp_path / "prereg.yaml"
    shutil.copy(specification.DEFAULTS, path)
    return path


def change(path, *keys, value):
    data = yaml.safe_load(path.read_text())
    entry = data
    for key in keys[:-1]:
        entry = entry[key]
    if value is None:
        del entry[keys[-1]]
    else:
        entry[keys[-1]] = value
    path.write_text(yaml.safe_dump(data))


@pytest.mark.parametrize("keys, value, message", [
    (("devices", "MN", "count"), 0, r"devices\.MN\.count: 0 is out of range \(at least 1\)"),
    (("devices", "MN", "count"), 1, None),
    (("devices", "MN", "count"), 1.5, r"devices\.MN\.count: 1\.5 is not a whole number"),
    (("devices", "M5", "width"), -5.0, r"devices\.M5\.width: -5 um is out of range \(above 0 um\)"),
    (("devices", "M5", "lenght"), 2.0, r"devices\.M5\.lenght: unknown key"),
    (("devices", "M99"), {"type": "nfet_01v8_lvt", "width": 1.0, "length": 1.0, "count": 1},
     r"devices\.M99: unknown key"),
    (("devices", "M7", "type"), "nokit_fet", r"devices\.M7\.type: 'nokit_fet' has no table"),
    (("devices", "MS"), None, r"devices\.MS: missing"),
    (("trim", "bits"), 9, r"trim\.bits: 9 bits is out of range \(at most 8 bits\)"),
    (("trim", "bits"), 8, None),
    (("trim", "bits"), 0, r"trim\.bits: 0 is out of range \(at least 1\)"),
    (("cc_step",), 0.0, r"cc_step: 0 um is out of range"),
    (("cc_step",), 200.1, r"cc_step: 200\.1 um is out of range"),
    (("cc_step",), "half", r"prereg\.yaml: cc_step: 'half' is not a number"),
    (("divider", "width"), 0.34, r"divider\.width: 0\.34 um is out of range \(at least 0\.35 um\)"),
    (("divider", "width"), 0.35, None),
    (("divider", "current"), 0.0, r"divider\.current: 0 A is out of range"),
    (("resistors", "R3", "ohms"), 0.0, r"resistors\.R3\.ohms: 0 Ohm is out of range"),
    (("resistors", "R4"), {"width": 1.0, "ohms": 1.0}, r"resistors\.R4: unknown key"),
    (("candidates", "MN"), [0, 2], r"candidates\.MN: needs a list of whole counts above 0"),
    (("candidates", "M7"), [], r"candidates\.M7: needs a list"),
])
def test_choice_at_its_bounds(choices_copy, keys, value, message):
    change(choices_copy, *keys, value=value)
    if message is None:
        specification.load_choices(choices_copy)
    else:
        with pytest.raises(InputError, match=message):
            specification.load_choices(choices_copy)


@pytest.mark.parametrize("keys, value, message", [
    (("common_mode",), 1.2, r"common_mode: 1\.2 V is out of range \(above 0 and under 1\.2 V\)"),
    (("tail_current",), 0.0, r"tail_current: 0 A is out of range"),
    (("tail_curent",), 2e-6, r"tail_curent: unknown key"),
    (("devices", "M1", "finger"), 4.0, r"devices\.M1\.finger: unknown key"),
])
def test_ea_sizes_at_their_bounds(tmp_path, keys, value, message):
    path = tmp_path / "prereg_ea.yaml"
    shutil.copy(prereg_ea.DEFAULTS, path)
    change(path, *keys, value=value)
    with pytest.raises(InputError, match=message):
        prereg_ea.load(path)


@pytest.fixture(scope="module")
def tables():
    return {device: lookup.load_device(device, TABLES) for device in specification.TABLES}


@pytest.mark.parametrize("old, new, message", [
    ("trim_temperature = 27", "trim_temperature = 85.1",
     r"conditions\.trim_temperature: 85\.1 C is out of range \(at least -40 and at most 85 C, the range of the "
     r"nfet_01v8_lvt table\)"),
    ("trim_temperature = 27", "trim_temperature = 85", None),
    ("temperatures = [-40, 27, 85]", "temperatures = [-40.1, 27]", r"conditions\.temperatures\[0\]: -40\.1 C"),
])
def test_conditions_against_the_tables(spec_copy, tables, old, new, message):
    edit(spec_copy, old, new)
    spec = specification.load_spec(spec_copy)
    choices = specification.load_choices()
    if message is None:
        specification.check_tables(spec, choices, tables)
    else:
        with pytest.raises(InputError, match=message):
            specification.check_tables(spec, choices, tables)


@pytest.mark.parametrize("length, message", [
    (0.45, r"prereg\.yaml: devices\.MN\.length: nfet_03v3_nvt: length = 0\.45 is outside"),
    (0.5, None),
])
def test_chosen_length_against_its_table(choices_copy, tables, length, message):
    change(choices_copy, "devices", "MN", "length", value=length)
    spec = specification.load_spec(SPEC)
    choices = specification.load_choices(choices_copy)
    if message is None:
        specification.check_tables(spec, choices, tables)
    else:
        with pytest.raises(InputError, match=message):
            specification.check_tables(spec, choices, tables)


def test_lookup_outside_a_table_names_the_field(tables):
    # a corner that no check stopped, at a temperature past the tables: the error names the fields that set it
    spec = specification.load_spec(SPEC)
    core = prereg_core.load()
    prereg_core.size(core, tables)
    block = operating_point.Block(spec, specification.load_choices(), tables, core, prereg_ea.load())
    corner = specification.Corner("tt_200", "tt", 200.0, 3.0,
                                  origin="probe.toml: conditions.temperatures[3] and conditions.vin")
    with pytest.raises(InputError, match=r"^probe\.toml: conditions\.temperatures\[3\] and conditions\.vin: leads "
                                         r"outside a table \(pfet_01v8_lvt: temperature = 200 is outside -40 to "
                                         r"85\)$"):
        operating_point.reference(block, corner)
