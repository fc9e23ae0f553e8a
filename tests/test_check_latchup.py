"""Latch-up tie distance check"""

import pytest

from titmouse.checks.latchup import check

from gds_cases import findings_of, write_case

ACTIV, PSD, CONT, NWELL, NBULAY = (1, 0), (14, 0), (6, 0), (31, 0), (32, 0)


def run(path):
    return findings_of(check, path)


def tie(left, bottom, right, top):
    """Contacted p+ Activ"""
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    return [(ACTIV, (left, bottom, right, top)),
            (PSD, (left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)),
            (CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


def isolated_well(left, bottom, right, top):
    """nBuLay with an n-well wall 0.84 um wide flush with its edge"""
    wall = 0.84
    return [(NBULAY, (left, bottom, right, top)),
            (NWELL, (left, bottom, right, bottom + wall)),
            (NWELL, (left, top - wall, right, top)),
            (NWELL, (left, bottom, left + wall, top)),
            (NWELL, (right - wall, bottom, right, top))]


# N+ whose far end is just within and just beyond 20 um
@pytest.mark.parametrize("far, passes", [(20.99, True), (21.01, False)])
def test_limit(far, passes):
    shapes = tie(0, 0, 1, 1) + nplus(5, 0, far, 1)
    findings = run(write_case(f"latchup_limit_{'pass' if passes else 'fail'}", shapes))
    assert (findings == []) == passes
    if not passes:
        assert "lies 20.010 um" in findings[0]


def test_long_strip_fails_at_its_far_end():
    # The near end is 4 um from the tie, enough for a test of whole polygons such as the kit's LU.b.
    shapes = tie(0, 0, 1, 1) + nplus(5, 0, 60, 0.5)
    findings = run(write_case("latchup_long_strip", shapes))
    assert len(findings) == 1

    # the far end x = 60 is 60 - 1 = 59 um from the tie's right edge
    assert "lies 59.000 um" in findings[0]
    assert findings[0].startswith("N+ at (60, ")


def test_distance_is_euclidean():
    # The far corner (31, 41) is 30 um right of and 40 um above the tie corner (1, 1), so
    # 50 um away, where a box measure would say 40 um.
    shapes = tie(0, 0, 1, 1) + nplus(20, 20, 31, 41)
    findings = run(write_case("latchup_diagonal", shapes))
    assert len(findings) == 1
    assert findings[0] == ("N+ at (31, 41) in the substrate lies 50.000 um from the nearest tie, "
                           "above 20 um (1 N+ area beyond)")


def test_diagonal_within_limit():
    # corner (13, 17) is 12 by 16 um from the tie corner (1, 1), so 20 um away
    shapes = tie(0, 0, 1, 1) + nplus(5, 5, 13, 17)
    assert run(write_case("latchup_diagonal_limit", shapes)) == []


def test_uncontacted_tie_does_not_count():
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (10, 0, 11, 1)), (PSD, (9.97, -0.03, 11.03, 1.03))]
    shapes += nplus(12, 0, 31, 1)
    findings = run(write_case("latchup_uncontacted_tie", shapes))
    assert len(findings) == 1 and "lies 30.000 um" in findings[0]


# a tie in an isolated p-well serves only that p-well
@pytest.mark.parametrize("isolated", [True, False])
def test_p_well_tie_does_not_serve_substrate(isolated):
    shapes = tie(0, 0, 1, 1) + nplus(25, 0, 31, 1) + tie(34, 0, 35, 1)
    if isolated:
        shapes += isolated_well(32, -3, 38, 4)
    findings = run(write_case(f"latchup_well_tie_{'isolated' if isolated else 'open'}", shapes))
    if isolated:
        # the substrate tie ends at x = 1 and the N+ at x = 31
        assert len(findings) == 1
        assert "in the substrate lies 30.000 um" in findings[0]
    else:
        assert findings == []


def test_substrate_tie_does_not_serve_p_well():
    shapes = tie(0, 0, 1, 1) + isolated_well(3, -3, 12, 4) + nplus(5, 0, 6, 1)
    findings = run(write_case("latchup_well_without_tie", shapes))
    assert len(findings) == 1
    assert "no tie in that p-region" in findings[0]
    assert "in the p-well (3.84, -2.16)-(11.16, 3.16)" in findings[0]


# worst of two N+ areas, whichever is drawn first
@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_worst_of_two(order):
    near = nplus(5, 0, 26, 1)
    far = nplus(-31, 0, -5, 1)
    shapes = tie(0, 0, 1, 1) + (near + far if order == "near_first" else far + near)
    findings = run(write_case(f"latchup_worst_{order}", shapes))

    # The left area ends 31 um from the tie's left edge, the right one 25 um from its right edge.
    assert len(findings) == 1
    assert findings[0].startswith("N+ at (-31, ")
    assert "lies 31.000 um" in findings[0] and "(2 N+ areas beyond)" in findings[0]


def test_nmos_activ_counts():
    # an NMOS's Activ, the channel under its gate included, is N+ outside a well
    shapes = tie(0, 0, 1, 1) + nplus(10, 0, 30, 1) + [((5, 0), (19.5, -0.5, 20.5, 1.5))]
    findings = run(write_case("latchup_nmos", shapes))
    assert len(findings) == 1 and "lies 29.000 um" in findings[0]
