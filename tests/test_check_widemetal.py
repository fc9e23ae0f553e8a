"""Wide metal space check"""

import pytest

from titmouse.checks.widemetal import check

from gds_cases import findings_of, write_case

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}


def write_layers(name, shapes):
    """Write boxes in um, one list per layer name"""
    return write_case(name, [(LAYERS[layer], box) for layer, boxes in shapes for box in boxes])


def run(path):
    return findings_of(check, path)


def pair(layer, width, space, length=2.0, other=0.2):
    """A line of a width and a narrower line beside it at a space"""
    return [(layer, [(0, 0, width, length), (width + space, 0, width + space + other, length)])]


def name_of(*parts):
    return "_".join(str(part).replace(".", "p") for part in parts)


# space beside a line just wider than the limit
@pytest.mark.parametrize("layer, width, space, passes", [
    ("Metal1", 0.31, 0.219, False),
    ("Metal1", 0.31, 0.22, True),
    ("Metal2", 0.40, 0.239, False),
    ("Metal2", 0.40, 0.24, True),
    ("Metal5", 0.40, 0.239, False),
])
def test_space_beside_wide_line(layer, width, space, passes):
    findings = run(write_layers(name_of("wide", layer, width, space), pair(layer, width, space)))
    assert (findings == []) == passes
    if not passes:
        assert len(findings) == 1 and findings[0].startswith(f"{layer}: space {space:.3f} um")


def test_line_at_width_limit_is_not_wide():
    path = write_layers("wide_limit_line", [("Metal1", [(0, 0, 0.3, 5), (0.5, 0, 0.8, 5)])])
    assert run(path) == []


# parallel run of exactly the limit and just above it
@pytest.mark.parametrize("run_length, passes", [(1.0, True), (1.001, False)])
def test_parallel_run(run_length, passes):
    shapes = [("Metal1", [(0, 0, 0.31, run_length), (0.51, -1, 0.71, run_length + 1)])]
    findings = run(write_layers(name_of("wide_run", run_length), shapes))
    assert (findings == []) == passes


# lines wider than 10 um over a run above 10 um
@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, passes", [(0.59, False), (0.6, True)])
def test_very_wide_line(layer, space, passes):
    shapes = pair(layer, 10.01, space, length=12, other=0.5)
    findings = run(write_layers(name_of("very_wide", layer, space), shapes))
    assert (findings == []) == passes
    if not passes:
        assert len(findings) == 1 and "wider than 10 um" in findings[0]


def test_very_wide_line_needs_a_long_run():
    shapes = pair("Metal1", 10.01, 0.3, length=10, other=0.5)
    assert run(write_layers("very_wide_short_run", shapes)) == []


@pytest.mark.parametrize("space, passes", [(4.99, False), (5.0, True)])
def test_top_metal2(space, passes):
    shapes = pair("TopMetal2", 5.01, space, length=52, other=2)
    findings = run(write_layers(name_of("top_metal2", space), shapes))
    assert (findings == []) == passes


def test_notch_of_one_polygon():
    shapes = [("Metal2", [(0, 0, 2, 0.5), (0, 0.5, 0.4, 3), (0.62, 0.5, 1.0, 3)])]
    findings = run(write_layers("wide_notch", shapes))
    assert len(findings) == 1 and findings[0].startswith("Metal2: space 0.220 um")


# worst of two places, whichever is drawn first
@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_worst_of_two(order):
    small = (0, 0, 0.31, 2), (0.51, 0, 0.71, 2)
    large = (10, 0, 10.31, 2), (10.52, 0, 10.72, 2)
    boxes = [*small, *large] if order == "small_first" else [*large, *small]
    findings = run(write_layers(f"wide_worst_{order}", [("Metal1", boxes)]))
    assert len(findings) == 1

    # the smaller space, 0.51 - 0.31 = 0.2 um, centred at x = 0.41 and y = 1
    assert findings[0].startswith("Metal1: space 0.200 um at (0.41, 1) ")
    assert findings[0].endswith("(2 places)")
