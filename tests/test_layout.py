import importlib.util
import pathlib

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def core():
    spec = importlib.util.spec_from_file_location("preamp_core", ROOT / "layout" / "preamp_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module, module.build().cell


def boxes(cell, layer):
    return sorted(tuple(map(tuple, polygon.bounding_box()))
                  for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]))


def test_capacitor_units_are_equal_and_on_one_grid(core):
    module, cell = core
    units = boxes(cell, module.LAYER["MIM"])
    assert len(units) == 25
    for (x0, y0), (x1, y1) in units:
        assert x1 - x0 == pytest.approx(module.CAP_SIDE, abs=1e-3)
        assert y1 - y0 == pytest.approx(module.CAP_SIDE, abs=1e-3)
    columns = sorted({round(x0, 3) for (x0, _), _ in units})
    rows = sorted({round(y0, 3) for (_, y0), _ in units})
    assert len(columns) == len(rows) == 5
    steps = {round(b - a, 3) for a, b in zip(columns, columns[1:])}
    assert len(steps) == 1


def test_feedback_devices_share_one_row_and_orientation(core):
    module, cell = core
    channels = gdstk.boolean(
        cell.get_polygons(layer=module.LAYER["GatPoly"][0], datatype=0),
        cell.get_polygons(layer=module.LAYER["Activ"][0], datatype=0), "and")
    feedback = []
    for polygon in channels:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs((x1 - x0) - module.FEEDBACK_LENGTH) < 1e-3:
            feedback.append((y0, y1))
    copies = module.POLE_ZERO_COPIES
    dummies = 4
    assert len(feedback) == copies + 2 + dummies
    assert len({(round(y0, 3), round(y1, 3)) for y0, y1 in feedback}) == 1
    y0, y1 = feedback[0]
    assert y1 - y0 == pytest.approx(module.FEEDBACK_WIDTH, abs=1e-3)


def test_replica_has_a_well_of_its_own(core):
    module, cell = core
    wells = gdstk.boolean(cell.get_polygons(layer=module.LAYER["NWell"][0], datatype=0), [], "or")
    centres = []
    for polygon in cell.get_polygons(layer=module.LAYER["Activ"][0], datatype=0):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs((y1 - y0) - module.FEEDBACK_WIDTH) < 1e-3:
            centres.append(((x0 + x1) / 2, (y0 + y1) / 2))
    holding = [well for well in wells if any(gdstk.inside(centres, well))]
    counts = sorted(sum(gdstk.inside(centres, well)) for well in holding)
    assert counts == [3, module.POLE_ZERO_COPIES + 3]
