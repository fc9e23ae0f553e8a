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
    """Nets, model, w, l and ng of every card, ng None for a cap"""
    expected = {}
    for group in cell.groups:
        if not group.is_mos:
            expected.update(expected_cap_cards(group, cell.ring["net"]))
            continue
        if group.device == "sg13_hv_pmos":
            body = group.nwell
        elif group.isolated:
            body = group.isolated["pwell"]
        else:
            body = cell.ring["net"]
        for member in group.members:
            own = member.nets["s"] if group.pattern == "split_well" else body
            nets = [member.nets["d"], member.nets["g"], member.nets["s"], own]
            expected[f"X{member.name}"] = (nets, group.device, group.w_nm * member.units,
                                           group.l_nm, member.units)
        if group.dummies and group.pattern != "split_well":
            units = 2 * group.dummies
            expected[f"X{group.name}_dummy"] = ([body] * 4, group.device, group.w_nm * units,
                                                group.l_nm, units)
    return expected


def split_dummies(cell):
    """Name prefixes of split-well dummy cards, whose form is not settled here"""
    return tuple(f"X{group.name}_dummy" for group in cell.groups if group.pattern == "split_well")


def expected_cap_cards(group, ring_net):
    """One card a unit, and a dummy ring of two rows and two ends around the core row on the ring's net"""
    expected = {}
    bottom = group.members[0].nets["bottom"]
    for member in group.members:
        for index in range(member.units):
            expected[f"X{member.name}_{index}"] = ([member.nets["top"], bottom], group.device,
                                                   group.w_nm, group.l_nm, None)
    places = sum(member.units for member in group.members) + 2
    for index in range(2 * places + 2 if group.dummies else 0):
        expected[f"X{group.name}_dummy_{index}"] = ([ring_net, ring_net], group.device, group.w_nm, group.l_nm, None)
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

    # check every card but a split-well pair's dummies
    expected = expected_cards(cell)
    checked = [card for card in subckt["cards"] if not card["name"].startswith(split_dummies(cell))]
    assert len(checked) == len(expected)
    for card in checked:
        nets, model, w_nm, l_nm, fingers = expected[card["name"]]
        assert card["nets"] == nets, card["name"]
        assert card["model"] == model, card["name"]
        assert set(card["params"]) == ({"w", "l"} if fingers is None else {"w", "l", "ng"}), card["name"]
        assert nanometres(card["params"]["w"]) == w_nm, card["name"]
        assert nanometres(card["params"]["l"]) == l_nm, card["name"]
        if fingers is not None:
            assert int(card["params"]["ng"]) == fingers, card["name"]


def test_dummy_card_present_only_with_dummies(tmp_path):
    for case in CASES:
        cell = description.load(case, description.KIT)
        path = tmp_path / f"{cell.name}.spice"
        write_spice(cell, path)
        names = {card["name"] for card in read_spice(path)["cards"]}
        for group in [group for group in cell.groups if group.pattern != "split_well"]:
            dummy = f"X{group.name}_dummy" if group.is_mos else f"X{group.name}_dummy_0"
            assert (dummy in names) == (group.dummies > 0), f"{cell.name} {group.name}"


CAP_ARRAY = {
    "cell": "cap_array",
    "groups": [{"name": "caps", "device": "cap_cmim", "w": "5u", "l": "5u",
                "members": {"CA": {"top": "A", "bottom": "BOT"}, "CB": {"top": "B", "bottom": "BOT"},
                            "CC": {"top": "C", "bottom": "BOT"}},
                "ratio": [1, 2, 4], "pattern": "common_centroid", "dummies": 1}],
    "ring": {"kind": "substrate", "net": "VSS"},
    "ports": ["A", "B", "C", "BOT", "VSS"],
}


@pytest.mark.parametrize("dummies, dummy_cards", [(1, 20), (0, 0)])
def test_cap_cards_one_a_unit(tmp_path, dummies, dummy_cards):
    data = dict(CAP_ARRAY, groups=[dict(CAP_ARRAY["groups"][0], dummies=dummies)])
    cell = description.validate(data, "cap_array.yaml", description.KIT)
    path = tmp_path / "cap_array.spice"
    write_spice(cell, path)
    print(path.read_text())
    deck = read_spice(path)["cards"]

    # count the cards of each member and of the dummy ring
    for member in cell.groups[0].members:
        mine = [card for card in deck if card["name"].startswith(f"X{member.name}_")]
        assert len(mine) == member.units, member.name
        assert {tuple(card["nets"]) for card in mine} == {(member.nets["top"], "BOT")}
    dummy = [card for card in deck if card["name"].startswith("Xcaps_dummy_")]
    assert len(dummy) == dummy_cards
    assert all(card["nets"] == ["VSS", "VSS"] for card in dummy)
    assert all(card["model"] == "cap_cmim" and card["params"] == {"w": "5u", "l": "5u"} for card in deck)


def test_split_well_members_keep_their_own_body(tmp_path):
    members = [description.Member("MA", {"d": "DA", "g": "G", "s": "SA"}, 2),
               description.Member("MB", {"d": "DB", "g": "G", "s": "SB"}, 2)]
    group = description.Group("pair", "sg13_hv_pmos", 2000, 1000, 1, members, "split_well", 0)
    cell = description.Cell("split_pair", "split_pair.yaml", [group], {"kind": "substrate", "net": "VSS"},
                            ["DA", "DB", "G", "SA", "SB", "VSS"])
    path = tmp_path / "split_pair.spice"
    write_spice(cell, path)
    bodies = {card["name"]: card["nets"][3] for card in read_spice(path)["cards"]}
    print(bodies)
    assert bodies == {"XMA": "SA", "XMB": "SB"}
