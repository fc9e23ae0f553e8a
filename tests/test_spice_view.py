"""SPICE view against the description"""

import re
from pathlib import Path

import pytest

from titmouse import description
from titmouse.views.spice import read_spice, write_spice

CASES = sorted((Path(__file__).parent / "cases").glob("*.yaml"))


def nanometres(value):
    match = re.fullmatch(r"([0-9.]+)(u|n)", value)
    assert match, f"{value!r} is not a size in u or n"
    return round(float(match.group(1)) * (1000 if match.group(2) == "u" else 1))


def expected_cards(cell):
    expected = {}
    for group in cell.groups:
        if group.device == "sg13_hv_pmos":
            body = group.nwell
        elif group.isolated:
            body = group.isolated["pwell"]
        else:
            body = cell.ring["net"]
        for member in group.members:
            nets = [member.nets["d"], member.nets["g"], member.nets["s"], body]
            expected[f"X{member.name}"] = (nets, group.device, group.w_nm * member.units,
                                           group.l_nm, member.units)
        if group.dummies:
            units = 2 * group.dummies
            expected[f"X{group.name}_dummy"] = ([body] * 4, group.device, group.w_nm * units,
                                                group.l_nm, units)
    return expected


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_subckt_matches_description(case, tmp_path):
    cell = description.load(case, description.KIT)
    path = tmp_path / f"{cell.name}.spice"
    write_spice(cell, path)
    text = path.read_text()

    # check the title line and the absence of multipliers
    title = text.splitlines()[0]
    assert title.startswith("*") and "titmouse" in title and case.name in title
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)

    # check the header
    subckt = read_spice(path)
    assert subckt["name"] == cell.name
    assert subckt["ports"] == cell.ports

    # check every card
    expected = expected_cards(cell)
    assert len(subckt["cards"]) == len(expected)
    for card in subckt["cards"]:
        nets, model, w_nm, l_nm, fingers = expected[card["name"]]
        assert card["nets"] == nets, card["name"]
        assert card["model"] == model, card["name"]
        assert set(card["params"]) == {"w", "l", "ng"}, card["name"]
        assert nanometres(card["params"]["w"]) == w_nm, card["name"]
        assert nanometres(card["params"]["l"]) == l_nm, card["name"]
        assert int(card["params"]["ng"]) == fingers, card["name"]


def test_dummy_card_present_only_with_dummies(tmp_path):
    for case in CASES:
        cell = description.load(case, description.KIT)
        path = tmp_path / f"{cell.name}.spice"
        write_spice(cell, path)
        names = {card["name"] for card in read_spice(path)["cards"]}
        for group in cell.groups:
            assert (f"X{group.name}_dummy" in names) == (group.dummies > 0), f"{cell.name} {group.name}"


def test_mim_array_is_refused(tmp_path):
    data = {
        "cell": "cap_pair",
        "groups": [{"name": "bank", "device": "cap_cmim", "w": "5u", "l": "5u",
                    "members": {"CA": {"top": "A", "bottom": "B"}}, "pattern": "row"}],
        "ring": {"kind": "substrate", "net": "VSS"},
        "ports": ["A", "B", "VSS"],
    }
    cell = description.validate(data, "cap_pair.yaml", description.KIT)
    with pytest.raises(NotImplementedError, match="cap_cmim"):
        write_spice(cell, tmp_path / "cap_pair.spice")
    assert not (tmp_path / "cap_pair.spice").exists()
