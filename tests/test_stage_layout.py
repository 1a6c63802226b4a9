# Delay stage and bias layout

import copy
import re

import klayout.db as kdb
import pytest

from abbmatchcells import draw, tech
from abbmatchcells.blocks import channels, delay_stage, vco
from abbmatchcells.checks import layout_check
from abbmatchcells.primitives import mos

CELLS = {"delay_stage": delay_stage.stage_layout, "delay_bias": delay_stage.bias_layout, "vco_end": vco.end_layout}
FLOORS = {"delay_stage": delay_stage.stage_floor, "delay_bias": delay_stage.bias_floor, "vco_end": vco.end_floor}
SECTIONS = {"stage": "delay_stage", "bias": "delay_bias", "buffer": "vco_end"}

# met4, met5 and the vias up to them, in any datatype
ABOVE_MET3 = {(70, 44), (71, 20), (71, 44), (72, 20)}


@pytest.fixture(scope="module")
def sizes():
    return vco.load()


def written(sizes, name, folder):
    """Draw a cell, write it to GDS and read it back."""
    primitive = CELLS[name](sizes)
    path = folder / f"{name}.gds"
    draw.write_gds(primitive.layout, primitive.cell, path)
    layout, cell = layout_check.read_top(path, name)
    return primitive, path, layout, cell


def device_count(sizes, name, folder):
    _, _, layout, cell = written(sizes, name, folder)
    devices, _, _ = layout_check.extract(layout, cell)
    return len(devices)


def schematic_lines(primitive):
    return [line for line in primitive.subcircuit.lines if line.startswith("X")]


DUMMIES = {"delay_stage": delay_stage.stage_dummies, "delay_bias": delay_stage.bias_dummies,
           "vco_end": delay_stage.bias_dummies}


# Device counts
@pytest.mark.parametrize("name", CELLS)
def test_drawn_devices_match_the_schematic(sizes, name, tmp_path):
    # This is KLayout's device recognition on the drawn GDS, which counts each
    # finger as a device. It is not Magic's LVS, which signoff runs on the committed sizes.
    primitive, _, layout, cell = written(sizes, name, tmp_path)
    devices, _, _ = layout_check.extract(layout, cell)
    dummies = sum(entry["units"] for _, _, entry, *_ in DUMMIES[name](sizes))
    print(f"{name}: {len(devices)} drawn devices, {len(schematic_lines(primitive))} schematic lines, "
          f"{dummies} dummies drawn only")
    assert len(devices) == len(schematic_lines(primitive)) + dummies


@pytest.mark.parametrize("section, role, units", [
    ("stage", "output_n_limit", 6),
    ("stage", "reset_p_limit", 5),
    ("bias", "leak_n", 6),
    ("bias", "leak_p", 2),
    ("buffer", "output_p_limit", 12),
])
def test_drawing_follows_the_unit_count(sizes, section, role, units, tmp_path):
    name = SECTIONS[section]
    before = sizes[section][role]["units"]
    print(f"{name}: {role} from {before} to {units} units")
    changed = copy.deepcopy(sizes)
    changed[section][role]["units"] = units

    # count both drawings in their own folders
    (tmp_path / "before").mkdir()
    (tmp_path / "after").mkdir()
    old = device_count(sizes, name, tmp_path / "before")
    new = device_count(changed, name, tmp_path / "after")
    print(f"  {old} devices, then {new}")
    assert new - old == units - before


# Refused sizes
def test_capacitor_too_wide_names_c1(sizes):
    print("c1 w = 30 um, over the array's 25 um")
    changed = copy.deepcopy(sizes)
    changed["capacitor"]["c1"]["w"] = 30
    with pytest.raises(ValueError, match=r"layout: c1: .*25"):
        delay_stage.stage_layout(changed)


@pytest.mark.parametrize("section, role", [("stage", "thyristor_n"), ("bias", "diode_p"), ("buffer", "switch_n")])
def test_narrow_device_names_its_role(sizes, section, role):
    print(f"{section} {role} w = 0.4 um")
    changed = copy.deepcopy(sizes)
    changed[section][role]["w"] = 0.4
    with pytest.raises(ValueError, match=re.escape(f"{role}.w")):
        CELLS[SECTIONS[section]](changed)


@pytest.mark.parametrize("w, l, fingers", [(0.3, 2, 2), (0.42, 0.1, 1), (0.42, 2, 0)])
def test_check_units_names_the_role(w, l, fingers):
    print(f"output_n_limit unit w {w} l {l} fingers {fingers}")
    part = channels.Part("output_n_limit_1", "nfet_01v8", w, l, fingers, "OUTN", "VBN", "VSS")
    with pytest.raises(ValueError, match="layout: output_n_limit: "):
        delay_stage.check_units({"output_n_limit": [part]})


# Layers
@pytest.mark.parametrize("name", CELLS)
def test_nothing_above_met3(sizes, name, tmp_path):
    _, _, layout, cell = written(sizes, name, tmp_path)

    # collect every layer that holds a shape anywhere under the top cell
    used = set()
    for index in layout.layer_indexes():
        if not cell.begin_shapes_rec(index).at_end():
            info = layout.get_info(index)
            used.add((info.layer, info.datatype))
    print(f"{name}: layers {sorted(used)}")
    assert tech.LAYERS["met3"] in used
    assert not used & ABOVE_MET3
    assert not [number for number, _ in used if number in (71, 72)]


# Pins
def labels(layout, cell):
    """Text and position of every met2 label in the top cell itself."""
    index = layout.find_layer(*tech.LAYERS["met2_label"])
    found = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.append((shape.text.string, shape.text.trans.disp))
    return found


@pytest.mark.parametrize("name", CELLS)
def test_ports_are_labelled_at_the_edges(sizes, name, tmp_path):
    primitive, _, layout, cell = written(sizes, name, tmp_path)
    box = cell.bbox()
    reach = round(1 / layout.dbu)
    found = labels(layout, cell)
    texts = [text for text, _ in found]
    print(f"{name}: met2 labels {texts}")

    # one label per port, each at the left or right edge
    assert sorted(texts) == sorted(primitive.subcircuit.ports)
    for text, point in found:
        assert point.x - box.left <= reach or box.right - point.x <= reach, text


def test_in_and_out_line_up_for_abutment(sizes, tmp_path):
    _, _, layout, cell = written(sizes, "delay_stage", tmp_path)
    box = cell.bbox()
    reach = round(1 / layout.dbu)
    where = dict(labels(layout, cell))
    print(f"IN at {where['IN']}, OUT at {where['OUT']}, cell {box}")
    assert where["IN"].y == where["OUT"].y
    assert where["IN"].x - box.left <= reach
    assert box.right - where["OUT"].x <= reach


# Layout check
@pytest.mark.parametrize("name", CELLS)
def test_layout_check_passes_without_groups(sizes, name, tmp_path):
    _, path, _, _ = written(sizes, name, tmp_path)
    print(f"{name}: layout check, no matched groups")
    result = layout_check.check_cell(path, name, groups=False)
    assert result.passed, "\n".join(result.reasons)


def test_stage_is_no_matched_row(sizes, tmp_path):
    # A block's devices of one size are copies of a reference placed wherever the
    # routing wants them, so the matched-group check is left out for blocks.
    _, path, _, _ = written(sizes, "delay_stage", tmp_path)
    print("delay_stage: layout check with matched groups")
    result = layout_check.check_cell(path, "delay_stage", groups=True)
    assert not result.passed
    assert any("centroid" in reason or "missing dummy" in reason for reason in result.reasons)


# Row plans
def stage_parts(sizes):
    """Drawn units of the stage without its capacitors, which sit beside the rows."""
    roles = [role for role in delay_stage.stage_roles(sizes) if role[0] not in ("c1", "c2")]
    return delay_stage.parts(roles + delay_stage.stage_dummies(sizes))


def test_plan_places_every_unit_once(sizes):
    print("stage row plan as drawn")
    found = stage_parts(sizes)
    rows = delay_stage.floor_rows(found, delay_stage.STAGE_ROWS, delay_stage.STAGE_KNOWN)
    placed = [part.name for region in rows.values() for row in region for part in row.parts]
    assert sorted(placed) == sorted(part.name for units in found.values() for part in units)


def _add_spare(row):
    row.append("spare_n")


def _drop_output_limit(row):
    row.remove("output_n_limit")


@pytest.mark.parametrize("change, message", [
    (_add_spare, "spare_n"),
    (_drop_output_limit, "output_n_limit has no place"),
])
def test_bad_row_plan_is_refused(sizes, change, message):
    print(f"row plan changed by {change.__name__}")
    found = stage_parts(sizes)
    plan = copy.deepcopy(delay_stage.STAGE_ROWS)
    change(plan["nfet"][1][1])
    with pytest.raises(ValueError, match=message):
        delay_stage.floor_rows(found, plan, delay_stage.STAGE_KNOWN)


@pytest.mark.parametrize("section, role", [("stage", "trip_shift"), ("bias", "leak_n"), ("bias", "leak_p")])
def test_role_at_zero_units_is_left_out(sizes, section, role):
    print(f"{section} {role} at 0 units")
    changed = copy.deepcopy(sizes)
    changed[section][role]["units"] = 0
    draw = delay_stage.stage_layout if section == "stage" else delay_stage.bias_layout
    subcircuit = delay_stage.stage if section == "stage" else delay_stage.bias
    primitive = draw(changed)
    drawn = [line for line in subcircuit(changed).lines if line.startswith("X")]
    assert not any(line.startswith(f"X{role}_") for line in drawn)
    assert primitive.cell.bbox().width() > 0


# Floor bands
@pytest.mark.parametrize("name", CELLS)
def test_bands_fill_the_height(sizes, name):
    floor = FLOORS[name](sizes)
    cell = floor.drawing.cell.bbox()
    bands = floor.bands()
    print(f"{name}: {len(bands)} bands over {cell.height()} dbu")
    assert bands[0][1] == cell.bottom and bands[-1][2] == cell.top
    assert all(below[2] == above[1] for below, above in zip(bands, bands[1:]))
    assert all(top > bottom for _, bottom, top in bands)


def test_row_band_is_the_units_height(sizes):
    floor = delay_stage.stage_floor(sizes)
    found = dict((name, top - bottom) for name, bottom, top in floor.bands())
    for (region, index), placed in floor.placed.items():
        tallest = max(unit.cell.bbox().height() for _, unit, _ in placed)
        name = next(band for band in found if band.startswith(f"{region} row {index} (")
                    and "channel" not in band)
        print(f"{name}: band {found[name]}, tallest unit {tallest} dbu")
        assert found[name] >= tallest


@pytest.mark.parametrize("end", [None, "least", "most"])
def test_capacitor_band_lies_under_the_nfet_rows(sizes, end):
    from abbmatchcells.sizing import space
    floor = delay_stage.stage_floor(space.extreme(sizes, end) if end else sizes)
    bands = [name for name, _, _ in floor.bands()]
    lowest = floor.row_box("nfet", 0)
    print(f"bands {bands[:3]}, capacitor {floor.capacitor_box}, nfet row 0 {lowest}")
    assert bands[1] == "capacitor band"
    assert lowest.bottom - floor.capacitor_box.top >= channels.CAPACITOR_GAP


def test_floor_report_names_every_band(sizes):
    floor = delay_stage.bias_floor(sizes)
    report = delay_stage.floor_report(floor)
    print(report)
    assert report.startswith("delay_bias: ")
    for name, _, _ in floor.bands():
        assert f"| {name} |" in report


def test_floor_command_refuses_a_bad_sizes_file(tmp_path, capsys):
    path = tmp_path / "vco.toml"
    path.write_text("[stage\n")
    print(f"garbled sizes file {path}")
    assert delay_stage.main(["--sizes", str(path)]) == 2
    assert "can't read" in capsys.readouterr().err


def test_floor_command_refuses_an_unknown_cell():
    print("cell nokit")
    with pytest.raises(SystemExit) as stop:
        delay_stage.main(["nokit"])
    assert stop.value.code == 2


# Copies of the reference size
REFERENCES = {"delay_stage": ["sink_1"], "delay_bias": ["diode_n_1", "mirror_n_1", "diode_p_1"],
              "vco_end": ["diode_n_1", "mirror_n_1", "diode_p_1"]}


def surroundings(floor, name):
    """A unit's orientation, its two neighbours' kind and size, and the gaps to them."""
    for placed in floor.placed.values():
        names = [part.name for part, _, _ in placed]
        if name not in names:
            continue
        index = names.index(name)
        if index in (0, len(placed) - 1):
            raise ValueError(f"{name} is at the end of its row")
        part, unit, dx = placed[index]
        found = {"flip": part.flip, "gaps": []}
        for side in (index - 1, index + 1):
            other, other_unit, other_dx = placed[side]
            kind = (other.device, other.w, other.l, other.fingers, other.flip)
            found.setdefault("neighbours", []).append((other.name.startswith("dummy"), kind))
            left, right = sorted([(dx, unit), (other_dx, other_unit)], key=lambda item: item[0])
            found["gaps"].append(right[0] + right[1].cell.bbox().left - left[0] - left[1].cell.bbox().right)
        found["kind"] = (part.device, part.w, part.l, part.fingers, part.flip)
        return found
    raise ValueError(f"{name} is not placed")


@pytest.mark.parametrize("name", CELLS)
def test_reference_copies_sit_between_equal_dummies(sizes, name):
    floor = FLOORS[name](sizes)
    for unit in REFERENCES[name]:
        found = surroundings(floor, unit)
        print(f"{name} {unit}: flip {found['flip']}, gaps {found['gaps']} dbu, neighbours {found['neighbours']}")
        assert not found["flip"]
        assert found["gaps"][0] == found["gaps"][1]
        assert found["neighbours"] == [(True, found["kind"])] * 2


def test_reference_copies_share_one_size(sizes):
    kinds = {}
    for name in CELLS:
        floor = FLOORS[name](sizes)
        for unit in REFERENCES[name]:
            device, w, l, fingers, flip = surroundings(floor, unit)["kind"]
            kinds.setdefault(device, set()).add((w, l, fingers, flip))
    print(f"reference copies: {kinds}")
    assert set(kinds) == {"nfet_01v8", "pfet_01v8"}
    assert all(len(found) == 1 for found in kinds.values())


def test_sink_at_the_row_end_is_refused(sizes, monkeypatch):
    print("a row plan with the sink last leaves it one dummy")
    plan = copy.deepcopy(delay_stage.STAGE_ROWS)
    plan["nfet"][0] = ("up", ["dummy_n", "dummy_n", "thyristor_n", "trip_shift", "sink"])
    monkeypatch.setattr(delay_stage, "STAGE_ROWS", plan)
    floor = delay_stage.stage_floor(sizes)
    with pytest.raises(ValueError, match="end of its row"):
        surroundings(floor, "sink_1")


def test_sink_beside_an_active_unit_is_refused(sizes, monkeypatch):
    print("a row plan with the sink next to thyristor_n")
    plan = copy.deepcopy(delay_stage.STAGE_ROWS)
    plan["nfet"][0] = ("up", ["dummy_n", "dummy_n", "sink", "thyristor_n", "trip_shift"])
    monkeypatch.setattr(delay_stage, "STAGE_ROWS", plan)
    found = surroundings(delay_stage.stage_floor(sizes), "sink_1")
    assert found["neighbours"][1][0] is False


def test_bias_unit_boxes_counted_by_hand(sizes):
    # five nfet units of the diode's size and three pfet units of the pfet diode's (diodes,
    # mirror and dummies), and each leak role's four units as one unit of four fingers
    layout = draw.new_layout()
    bias = sizes["bias"]
    units = [("nfet_01v8", bias["diode_n"]["w"], bias["diode_n"]["l"], 1, 5),
             ("pfet_01v8", bias["diode_p"]["w"], bias["diode_p"]["l"], 1, 3),
             ("nfet_01v8", bias["leak_n"]["w"], bias["leak_n"]["l"], 4, 1),
             ("pfet_01v8", bias["leak_p"]["w"], bias["leak_p"]["l"], 4, 1)]
    expected = sum(count * mos.mos_unit(layout, device, w, l, fingers, gate="top", tap=False, labels=False)
                   .cell.bbox().area() for device, w, l, fingers, count in units)
    found = delay_stage.bias_floor(sizes).box_areas()
    print(f"unit boxes {found['units']} dbu2 against {expected} by hand")
    assert found == {"units": expected, "capacitor": 0}


def test_unknown_orientation_is_refused(sizes):
    plan = copy.deepcopy(delay_stage.STAGE_ROWS)
    plan["pfet"][1] = ("sideways", plan["pfet"][1][1])
    print(f"pfet row 1 {plan['pfet'][1]}")
    with pytest.raises(ValueError, match="sideways"):
        delay_stage.floor_rows(stage_parts(sizes), plan, delay_stage.STAGE_KNOWN)


def test_sink_is_the_active_unit_nearest_c1(sizes):
    floor = delay_stage.stage_floor(sizes)
    gaps = {}
    for (region, index), placed in floor.placed.items():
        for part, unit, dx in placed:
            if part.name.startswith("dummy"):
                continue
            box = unit.cell.bbox().moved(dx, floor.row_y[(region, index)] + floor.unit_y[(region, index, dx)])
            gaps[part.name] = max(box.bottom - floor.capacitor_box.top, floor.capacitor_box.bottom - box.top, 0)
    print(f"sink {gaps['sink_1']} dbu from C1, nearest other {min(v for k, v in gaps.items() if k != 'sink_1')}")
    assert gaps["sink_1"] == min(gaps.values())


def test_targets_report_worked_by_hand(sizes):
    stage = delay_stage.stage_floor(sizes)
    end = vco.end_floor(sizes)
    report = delay_stage.targets_report(stage, end)
    print(report)
    um2 = 1e-6
    core = (stage.drawing.cell.bbox().area() + 2 * stage.added_area() + end.drawing.cell.bbox().area()) * um2
    block = core + 2.5 * 4 * core ** 0.5
    assert f"| block | {block:.2f} | 2700 |" in report
    assert f"| delay_stage | {stage.drawing.cell.bbox().area() * um2:.2f} | 560 |" in report
