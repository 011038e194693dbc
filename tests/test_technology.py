import pytest
import yaml

from cowlregsizer import InputError, kit
from cowlregsizer.layout import primitives, technology
from cowlregsizer.layout.floor import Floor, Metal


@pytest.fixture(scope="module")
def tech():
    return technology.load()


def rewritten(tmp_path, change):
    data = yaml.safe_load(technology.TECHNOLOGY.read_text())
    change(data)
    path = tmp_path / "tech.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.mark.parametrize("xy, mn", [((230, 230), (0, 0)), ((690, 1150), (1, 2))])
def test_points_on_the_routing_grid(tech, xy, mn):
    grid = technology.load_grids(tech)["routing"]
    assert list(technology.on_grid(grid, xy)) == list(mn)


@pytest.mark.parametrize("xy", [(235, 230), (230, 460)])
def test_point_off_the_routing_grid_is_refused(tech, xy):
    grid = technology.load_grids(tech)["routing"]
    with pytest.raises(InputError, match="off the met1_met2 grid"):
        technology.on_grid(grid, xy)


def test_box_off_the_manufacturing_grid_is_refused(tech):
    templates = technology.load_templates(tech)
    canvas = primitives._Canvas(templates.layout, tech.data, "probe")
    canvas.box("met1", 0, 0, 460, 460)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        canvas.box("met1", 0, 0, 462, 460)


def test_template_size_missing_from_the_technology_file(tech):
    templates = technology.load_templates(tech)
    with pytest.raises(InputError) as error:
        templates.mos_row("row", "nfet_01v8_lvt", 3000, 4000, ["G"], ["S", "D"], "VSS", 1, 1)
    assert str(error.value) == "tech.yaml: templates.nfet_01v8_lvt.finger_widths: no template of 3000 nm"
    with pytest.raises(InputError, match="lengths: no template of 3000 nm"):
        templates.mos_row("row", "nfet_01v8_lvt", 4000, 3000, ["G"], ["S", "D"], "VSS", 1, 1)


def test_device_missing_from_the_technology_file(tmp_path):
    path = rewritten(tmp_path, lambda data: data["templates"].pop("pfet_01v8_lvt"))
    templates = technology.load_templates(technology.load(path))
    with pytest.raises(InputError) as error:
        templates.mos_row("row", "pfet_01v8_lvt", 1000, 8000, ["G"], ["S", "D"], "VDD", 1, 1)
    assert str(error.value) == "tech.yaml: templates.pfet_01v8_lvt: missing"


def test_garbled_technology_file(tmp_path):
    path = tmp_path / "tech.yaml"
    path.write_text("grid: [unclosed\n")
    with pytest.raises(InputError, match="not YAML"):
        technology.load(path)
    with pytest.raises(InputError, match="no such file"):
        technology.load(tmp_path / "absent.yaml")


def test_made_up_kit_is_refused(tmp_path):
    with pytest.raises(InputError, match="nokit is not a kit under PDK_ROOT"):
        kit.resolve("nokit")
    path = rewritten(tmp_path, lambda data: data.update(kit="nokit"))
    with pytest.raises(InputError, match="kit: nokit is not a kit"):
        technology.load(path)


def test_unset_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(InputError, match="PDK_ROOT: not set"):
        technology.load()


def test_installed_kit_resolves():
    assert (kit.resolve("sky130A") / "libs.tech").is_dir()


# met2 of two nets on one track: 140 nm apart passes, 135 nm is a short in the making
@pytest.mark.parametrize("gap, fails", [(140, False), (135, True)])
@pytest.mark.parametrize("first_left", [True, False])
def test_floor_refuses_metal_too_close_to_another_net(tech, gap, fails, first_left):
    left = Metal("A", "met2", 0, 0, 1000, 260)
    right = Metal("B", "met2", 1000 + gap, 0, 2000, 260)
    first, second = (left, right) if first_left else (right, left)
    floor = Floor("probe", tech)
    floor._claim(first)
    if fails:
        with pytest.raises(ValueError, match="meets"):
            floor._claim(second)
    else:
        floor._claim(second)


def test_floor_allows_same_net_and_other_layer(tech):
    floor = Floor("probe", tech)
    floor._claim(Metal("A", "met2", 0, 0, 1000, 260))
    floor._claim(Metal("A", "met2", 500, 0, 1500, 260))
    floor._claim(Metal("B", "met1", 0, 0, 1000, 260))
