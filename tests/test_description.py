"""Cell description checks"""

import copy
from pathlib import Path

import pytest
import yaml

from titmouse.description import DescriptionError, load, unit_places

CASES = Path(__file__).parent / "cases"
KIT = "ihp-sg13g2"


# load a valid case as a dict to edit
def base(name="nmos_common_centroid"):
    return yaml.safe_load((CASES / f"{name}.yaml").read_text())


# write a case under the cell's own name unless told otherwise
def write(tmp_path, data, name=None):
    path = tmp_path / f"{name or data['cell']}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


# expect one refusal naming the file, the key and the reason on one line
def refused(path, key, reason, kit=KIT):
    with pytest.raises(DescriptionError) as caught:
        load(path, kit)
    error = caught.value
    assert (error.path, error.key) == (str(path), key)
    assert reason in error.reason
    assert str(error) == f"{path}: {key}: {error.reason}"
    assert "\n" not in str(error)


def accepted(path, kit=KIT):
    return load(path, kit)


# turn the base pair into another device type
def as_device(data, device):
    group = data["groups"][0]
    group["device"] = device
    if device == "sg13_hv_pmos":
        group["nwell"] = "VDD"
        for nets in group["members"].values():
            nets["s"] = "VDD"
        data["ports"].append("VDD")
    if device == "cap_cmim":
        group.update(w="2u", l="2u", fingers=1, ratio=[2, 2])
        group["members"] = {"CA": {"top": "DA", "bottom": "GA"},
                            "CB": {"top": "DB", "bottom": "GA"}}
        data["ports"].remove("GB")
    return data


@pytest.mark.parametrize("name", sorted(path.stem for path in CASES.glob("*.yaml")))
def test_valid_case(name):
    cell = accepted(CASES / f"{name}.yaml")
    assert cell.name == name


# unknown keys

@pytest.mark.parametrize("case, where, key", [
    ("nmos_common_centroid", [], "notes"),
    ("nmos_common_centroid", ["groups", 0], "groups[0].finger"),
    ("nmos_common_centroid", ["groups", 0, "members", "MA"], "groups[0].members.MA.b"),
    ("nmos_common_centroid", ["ring"], "ring.width"),
    ("triode_pair", ["groups", 0, "isolated"], "groups[0].isolated.deep"),
])
def test_unknown_key(tmp_path, case, where, key):
    data = base(case)
    inner = data
    for step in where:
        inner = inner[step]
    extra = key.rsplit(".", 1)[-1]
    inner[extra] = "VSS"
    refused(write(tmp_path, data), key, "unknown key")

    del inner[extra]
    accepted(write(tmp_path, data))


def test_unknown_keys_of_mixed_types(tmp_path):
    data = base()
    data.update({"notes": "x", 3: "y"})
    refused(write(tmp_path, data), "3", "unknown key")


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "nmos", ["sg13_hv_nmos"], None])
def test_unknown_device(tmp_path, device):
    data = base()
    data["groups"][0]["device"] = device
    refused(write(tmp_path, data), "groups[0].device", "unknown device type")


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"])
def test_known_device(tmp_path, device):
    cell = accepted(write(tmp_path, as_device(base(), device)))
    assert cell.groups[0].device == device


# sizes

@pytest.mark.parametrize("device, field, past, inside, reason", [
    ("sg13_hv_nmos", "w", "2.003u", "2.005u", "off the 5 nm grid"),
    ("sg13_hv_nmos", "l", "1002n", "1005n", "off the 5 nm grid"),
    ("sg13_hv_nmos", "w", "0.295u", "0.3u", "under the minimum of 0.3u"),
    ("sg13_hv_pmos", "w", "0.295u", "0.3u", "under the minimum of 0.3u"),
    ("cap_cmim", "w", "1.135u", "1.14u", "under the minimum of 1.14u"),
    ("cap_cmim", "l", "1.135u", "1.14u", "under 1.14u"),
    ("sg13_hv_nmos", "l", "0.595u", "0.6u", "shortest sg13_hv_nmos"),
    ("sg13_hv_pmos", "l", "0.495u", "0.5u", "shortest sg13_hv_pmos"),
])
def test_size_limit(tmp_path, device, field, past, inside, reason):
    data = as_device(base(), device)
    data["groups"][0][field] = past
    refused(write(tmp_path, data), f"groups[0].{field}", reason)

    data["groups"][0][field] = inside
    group = accepted(write(tmp_path, data)).groups[0]
    scale = 1000 if inside.endswith("u") else 1
    assert getattr(group, f"{field}_nm") == round(float(inside[:-1]) * scale)


def test_shortest_nmos_is_longer_than_pmos(tmp_path):
    data = as_device(base(), "sg13_hv_nmos")
    data["groups"][0]["l"] = "0.5u"
    refused(write(tmp_path, data), "groups[0].l", "0.6u")


@pytest.mark.parametrize("size, reason", [
    (2, "needs a unit"),
    (2.0, "needs a unit"),
    ("2", "is not a size"),
    ("2um", "is not a size"),
    ("u", "is not a size"),
    (True, "needs a unit"),
])
def test_size_without_unit(tmp_path, size, reason):
    data = base()
    data["groups"][0]["w"] = size
    refused(write(tmp_path, data), "groups[0].w", reason)

    data["groups"][0]["w"] = "2000n"
    assert accepted(write(tmp_path, data)).groups[0].w_nm == 2000


# patterns that must hold the ratio

@pytest.mark.parametrize("pattern, fingers, past, inside", [
    ("interdigitated", 2, [1, 2], [2, 2]),
    ("interdigitated", 1, [3, 1], [1, 1]),
    ("common_centroid", 1, [1, 1], [1, 2]),
    ("common_centroid", 3, [1, 1], [1, 2]),
])
def test_pattern_ratio(tmp_path, pattern, fingers, past, inside):
    data = base()
    data["groups"][0].update(pattern=pattern, fingers=fingers, ratio=past)
    refused(write(tmp_path, data), "groups[0].pattern", f"{pattern} cannot hold")

    data["groups"][0]["ratio"] = inside
    members = accepted(write(tmp_path, data)).groups[0].members
    assert [member.units for member in members] == [count * fingers for count in inside]


@pytest.mark.parametrize("pattern", ["interdigitated", "common_centroid"])
def test_member_alone_in_pair_pattern(tmp_path, pattern):
    data = base()
    del data["groups"][0]["members"]["MB"]
    data["groups"][0]["pattern"] = pattern
    data["ports"] = ["DA", "GA", "VSS"]
    refused(write(tmp_path, data), "groups[0].pattern", f"{pattern} cannot hold")

    data["groups"][0]["pattern"] = "row"
    assert len(accepted(write(tmp_path, data)).groups[0].members) == 1


# nets and ports

def test_net_touched_once(tmp_path):
    data = base()
    data["groups"][0]["members"]["MA"]["d"] = "DX"
    data["ports"] = ["DB", "GA", "GB", "VSS"]
    refused(write(tmp_path, data), "groups", "net DX touches only MA.d")

    data["ports"].append("DX")
    assert accepted(write(tmp_path, data)).nets["DX"] == ["MA.d"]


def test_port_touching_nothing(tmp_path):
    data = base()
    data["ports"].append("OUT")
    refused(write(tmp_path, data), "ports", "port OUT touches no device")

    data["groups"][0]["members"]["MA"]["d"] = "OUT"
    data["ports"].remove("DA")
    accepted(write(tmp_path, data))


def test_port_listed_twice(tmp_path):
    data = base()
    data["ports"].append("DA")
    refused(write(tmp_path, data), "ports", "listed twice")


@pytest.mark.parametrize("case, tie", [
    ("nmos_common_centroid", "VSS"),
    ("triode_pair", "VREF"),
    ("triode_pair", "VDD"),
    ("pmos", "VDD"),
])
def test_tie_net_not_a_port(tmp_path, case, tie):
    data = as_device(base(), "sg13_hv_pmos") if case == "pmos" else base(case)
    data["ports"].remove(tie)
    refused(write(tmp_path, data), "ports", f"tie net {tie} is not a port")

    data["ports"].append(tie)
    accepted(write(tmp_path, data))


# ring

@pytest.mark.parametrize("drop", [True, False])
def test_missing_ring(tmp_path, drop):
    data = base()
    if drop:
        del data["ring"]
    else:
        data["ring"] = None
    refused(write(tmp_path, data), "ring", "is missing")

    data["ring"] = {"kind": "substrate", "net": "VSS"}
    assert accepted(write(tmp_path, data)).ring["net"] == "VSS"


# kit

def test_kit_argument(tmp_path):
    path = write(tmp_path, base())
    refused(path, "kit", "'nokit' is not supported", kit="nokit")
    assert accepted(path, kit=KIT).kit == KIT


@pytest.mark.parametrize("named", ["nokit", None, ""])
def test_kit_key(tmp_path, named):
    data = base()
    data["kit"] = named
    refused(write(tmp_path, data), "kit", "is not supported")

    data["kit"] = KIT
    accepted(write(tmp_path, data))
    del data["kit"]
    accepted(write(tmp_path, data))


# names

def test_cell_name_differs_from_file(tmp_path):
    data = base()
    refused(write(tmp_path, data, name="other_cell"), "cell", "differs from the file's name other_cell")

    data["cell"] = "other_cell"
    accepted(write(tmp_path, data))


# add a second pair on nets of its own
def with_second_group(name, first_member):
    data = base()
    second = copy.deepcopy(data["groups"][0])
    second["name"] = name
    second["members"] = {first_member: {"d": "DC", "g": "GC", "s": "VSS"},
                         "MD": {"d": "DD", "g": "GD", "s": "VSS"}}
    data["groups"].append(second)
    data["ports"] += ["DC", "GC", "DD", "GD"]
    return data


@pytest.mark.parametrize("name, first_member", [("pair", "MC"), ("second", "MA"), ("MB", "MC")])
def test_name_used_twice(tmp_path, name, first_member):
    refused(write(tmp_path, with_second_group(name, first_member)), "groups[1]", "is used twice")
    accepted(write(tmp_path, with_second_group("second", "MC")))


def test_group_named_as_its_member(tmp_path):
    data = base()
    data["groups"][0]["name"] = "MA"
    refused(write(tmp_path, data), "groups[0]", "name MA is used twice")


@pytest.mark.parametrize("name", ["ma", "pair_dummy"])
def test_name_clashes_in_spice(tmp_path, name):
    data = base()
    data["groups"][0]["members"][name] = data["groups"][0]["members"].pop("MB")
    refused(write(tmp_path, data), "groups[0]", f"name {name} is used twice")

    data["groups"][0]["dummies"] = 0
    if name == "pair_dummy":
        accepted(write(tmp_path, data))


def test_nets_differ_only_in_case(tmp_path):
    data = base()
    data["groups"][0]["members"]["MB"]["d"] = "da"
    data["ports"] = ["DA", "da", "GA", "GB", "VSS"]
    refused(write(tmp_path, data), "groups", "nets DA and da differ only in case")

    data["groups"][0]["members"]["MB"]["d"] = "DB"
    data["ports"] = ["DA", "DB", "GA", "GB", "VSS"]
    accepted(write(tmp_path, data))


@pytest.mark.parametrize("case, edit, key", [
    ("triode_pair", {"pwell": "VSS"}, "groups[0].isolated.pwell"),
    ("triode_pair", {"nwell": "VSS"}, "groups[0].isolated.nwell"),
    ("pmos_common_centroid", {"nwell": "VSS"}, "groups[0].nwell"),
])
def test_well_on_ring_net(tmp_path, case, edit, key):
    data = base(case)
    group = data["groups"][0]
    (group["isolated"] if "isolated" in group else group).update(edit)
    refused(write(tmp_path, data), key, "is the ring's net")


def test_isolated_wells_on_one_net(tmp_path):
    data = base("triode_pair")
    data["groups"][0]["isolated"]["nwell"] = "VREF"
    data["ports"].remove("VDD")
    refused(write(tmp_path, data), "groups[0].isolated", "nets of their own")


@pytest.mark.parametrize("old, new, key", [
    ("MB: {d: DB", "MA: {d: DB", "MA"),
    ("    l: 1u", "    w: 1u", "w"),
    ("ring: {kind", "cell: nmos_common_centroid\nring: {kind", "cell"),
])
def test_key_given_twice(tmp_path, old, new, key):
    text = (CASES / "nmos_common_centroid.yaml").read_text()
    path = tmp_path / "nmos_common_centroid.yaml"
    path.write_text(text.replace(old, new))
    refused(path, key, "given twice")

    path.write_text(text)
    accepted(path)


@pytest.mark.parametrize("where", ["ports", "cell"])
def test_name_with_line_break(tmp_path, where):
    data = base()
    if where == "ports":
        data["ports"][0] = "DA\n"
    else:
        data["cell"] = "nmos_common_centroid\n"
    refused(write(tmp_path, data, name="nmos_common_centroid"), where, "is not a net or device name")


# isolated and n-well keys

@pytest.mark.parametrize("device", ["sg13_hv_pmos", "cap_cmim"])
def test_isolated_on_wrong_device(tmp_path, device):
    data = as_device(base(), device)
    data["groups"][0]["isolated"] = {"pwell": "VSS", "nwell": "VDD"}
    data["ports"] = sorted(set(data["ports"]) | {"VDD"})
    refused(write(tmp_path, data), "groups[0].isolated", f"only sg13_hv_nmos can be isolated, not {device}")

    data = base("triode_pair")
    assert accepted(write(tmp_path, data)).groups[0].bulk == "VREF"


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "cap_cmim"])
def test_nwell_on_wrong_device(tmp_path, device):
    data = as_device(base(), device)
    data["groups"][0]["nwell"] = "VDD"
    data["ports"].append("VDD")
    refused(write(tmp_path, data), "groups[0].nwell", f"not {device}")

    data = as_device(base(), "sg13_hv_pmos")
    assert accepted(write(tmp_path, data)).groups[0].bulk == "VDD"


def test_pmos_without_nwell(tmp_path):
    data = as_device(base(), "sg13_hv_pmos")
    del data["groups"][0]["nwell"]
    refused(write(tmp_path, data), "groups[0].nwell", "is missing")


# files that are no description

def test_missing_file(tmp_path):
    refused(tmp_path / "absent.yaml", "file", "cannot be read")


@pytest.mark.parametrize("text, reason", [
    ("cell: [triode_pair\nkit: ihp-sg13g2\n", "not valid YAML at line"),
    ("groups:\n  - name: pair\n   device: x\n", "not valid YAML"),
    ("- cell\n- kit\n", "not a mapping"),
    ("triode_pair\n", "not a mapping"),
    ("42\n", "not a mapping"),
    ("", "not a mapping"),
])
def test_garbled_file(tmp_path, text, reason):
    path = tmp_path / "triode_pair.yaml"
    path.write_text(text)
    refused(path, "yaml", reason)


def test_binary_file(tmp_path):
    path = tmp_path / "triode_pair.yaml"
    path.write_bytes(b"\xff\xfe\x00cell\x80\x81")
    refused(path, "file", "not UTF-8 text")


# split-well pairs

def split_pair():
    return base("split_well_pair")


@pytest.mark.parametrize("edit, key, reason", [
    (lambda group, data: group.update(device="sg13_hv_nmos"), "groups[0].pattern", "split_well is for sg13_hv_pmos"),
    (lambda group, data: group.update(nwell="SA"), "groups[0].nwell", "own source net"),
    (lambda group, data: group["members"].update(MC={"d": "D", "g": "GA", "s": "SA"}),
     "groups[0].members", "exactly two members, not 3"),
    (lambda group, data: group.update(ratio=[1, 2]), "groups[0].pattern", "equal, even unit counts"),
    (lambda group, data: group.update(fingers=3), "groups[0].pattern", "equal, even unit counts"),
    (lambda group, data: group["members"]["MB"].update(s="SA"), "groups[0].members.MB.s", "both wells"),
    (lambda group, data: group.update(taps=2), "groups[0].taps", "split_well pair"),
])
def test_split_well_refusals(tmp_path, edit, key, reason):
    data = split_pair()
    edit(data["groups"][0], data)
    refused(write(tmp_path, data), key, reason)


def test_split_well_bodies(tmp_path):
    cell = accepted(write(tmp_path, split_pair()))
    group = cell.groups[0]
    print([cell.bulk(group, member) for member in group.members])
    assert [cell.bulk(group, member) for member in group.members] == ["SA", "SB"]
    assert group.bulk is None
    assert "MA n-well tie" in cell.nets["SA"]


def test_split_well_source_on_ring_net(tmp_path):
    data = split_pair()
    data["groups"][0]["members"]["MB"]["s"] = "VSS"
    data["ports"].remove("SB")
    refused(write(tmp_path, data), "groups[0].members.MB.s", "is the ring's net")


def test_split_well_source_must_be_port(tmp_path):
    data = split_pair()
    data["ports"].remove("SB")
    refused(write(tmp_path, data), "ports", "tie net SB is not a port")


# tap strips

# two members of two units and one dummy at each end: 6 places
@pytest.mark.parametrize("taps, reason", [(4, "6 unit places"), (5, "cannot be cut"), (6, "cannot be cut"), (3, None), (2, None)])
def test_taps_cut_the_row_evenly(tmp_path, taps, reason):
    data = base()
    data["groups"][0]["taps"] = taps
    if reason:
        refused(write(tmp_path, data), "groups[0].taps", reason)
    else:
        assert accepted(write(tmp_path, data)).groups[0].taps == taps


def test_taps_past_the_row(tmp_path):
    data = base()
    data["groups"][0]["taps"] = 10
    refused(write(tmp_path, data), "groups[0].taps", "cannot be cut")


@pytest.mark.parametrize("value", [0, "4", True])
def test_taps_not_a_count(tmp_path, value):
    data = base()
    data["groups"][0]["taps"] = value
    refused(write(tmp_path, data), "groups[0].taps", "")


def test_taps_on_cap_array(tmp_path):
    data = as_device(base(), "cap_cmim")
    data["groups"][0]["taps"] = 2
    refused(write(tmp_path, data), "groups[0].taps", "cap_cmim array has no tap strips")


# finger width and latch-up

def test_widest_finger(tmp_path):
    data = base()
    data["groups"][0]["w"] = "30.005u"
    refused(write(tmp_path, data), "groups[0].w", "more than 20 um from the ring")
    data["groups"][0]["w"] = "30u"
    assert accepted(write(tmp_path, data)).groups[0].w_nm == 30000


# cap arrays

@pytest.mark.parametrize("edit, key, reason", [
    (lambda group: group.update(fingers=2), "groups[0].fingers", "no fingers"),
    (lambda group: group.update(dummies=2), "groups[0].dummies", "one ring of dummy units"),
    (lambda group: group["members"]["CB"].update(bottom="DB"), "groups[0].members.CB.bottom", "shares the bottom plate"),
    (lambda group: group["members"]["CB"].update(top="GA"), "groups[0].members.CB.top", "bottom plate's net"),
    (lambda group: group.update(w="75.005u", l="75u"), "groups[0].w", "5625 um2"),
    (lambda group: group.update(pattern="split_well"), "groups[0].pattern", "split_well is for sg13_hv_pmos"),
])
def test_cap_array_refusals(tmp_path, edit, key, reason):
    data = as_device(base(), "cap_cmim")
    edit(data["groups"][0])
    refused(write(tmp_path, data), key, reason)


def test_cap_array_largest_unit(tmp_path):
    data = as_device(base(), "cap_cmim")
    data["groups"][0].update(w="75u", l="75u")
    group = accepted(write(tmp_path, data)).groups[0]
    assert group.w_nm * group.l_nm == 5625 * 10**6


# terminals on a tie net: joined where the generator draws the join, refused elsewhere

def as_case(case):
    if case in ("pmos", "cap"):
        return as_device(base(), "sg13_hv_pmos" if case == "pmos" else "cap_cmim")
    return base(case)


@pytest.mark.parametrize("case, member, terminal, net, dropped", [
    ("pmos", "MA", "d", "VSS", "DA"),                     # PMOS drain on the ring's net
    ("pmos", "MB", "g", "VSS", "GB"),                     # PMOS gate on the ring's net
    ("triode_pair", "MP", "d", "VSS", None),              # isolated NMOS drain on the ring's net
    ("triode_pair", "MN", "g", "VDD", "GN"),              # isolated NMOS gate on its wall's net
    ("split_well_pair", "MA", "d", "VSS", None),          # split-well drain on the ring's net
    ("split_well_pair", "MB", "g", "SA", "GB"),           # split-well gate on the other's well
    ("split_well_pair", "MB", "d", "SA", None),           # split-well drain on the other's well
])
def test_terminal_on_tie_net_is_joined(tmp_path, case, member, terminal, net, dropped):
    data = as_case(case)
    data["groups"][0]["members"][member][terminal] = net
    if dropped:
        data["ports"].remove(dropped)
    cell = accepted(write(tmp_path, data))
    assert f"{member}.{terminal}" in cell.nets[net]


@pytest.mark.parametrize("case, member, terminal, net, key, reason", [
    ("cap", "CA", "bottom", "VSS", "groups[0].members.CA.bottom", "cap_cmim plate is not joined"),
    ("split_well_pair", "MA", "g", "SA", "groups[0].members.MA.g", "MA's own source and well"),
    ("split_well_pair", "MB", "d", "SB", "groups[0].members.MB.d", "MB's own source and well"),
])
def test_terminal_on_tie_net_is_refused(tmp_path, case, member, terminal, net, key, reason):
    data = as_case(case)
    nets = data["groups"][0]["members"]
    if case == "cap":
        for each in nets.values():
            each["bottom"] = net
        data["ports"].remove("GA")
    else:
        nets[member][terminal] = net
    refused(write(tmp_path, data), key, reason)


def test_terminal_on_body_net_is_joined(tmp_path):
    data = base()          # plain NMOS, body on the ring's net
    data["groups"][0]["members"]["MA"]["d"] = "VSS"
    data["ports"].remove("DA")
    assert accepted(write(tmp_path, data)).nets["VSS"][0] == "ring"


def plain_group(name, members):
    return dict(copy.deepcopy(base()["groups"][0]), name=name, members=members)


def shared_terminal():
    data = base()
    data["groups"].append(plain_group("other", {"MC": {"d": "DA", "g": "GA", "s": "VSS"},
                                                "MD": {"d": "DC", "g": "GB", "s": "VSS"}}))
    data["ports"].append("DC")
    return data


def terminal_on_later_pwell():
    data = base()
    data["groups"][0]["members"]["MA"]["d"] = "VREF"
    data["groups"].append(dict(base("triode_pair")["groups"][0], name="other"))
    data["ports"] = ["VREF", "DB", "GA", "GB", "V1", "GP", "GN", "P", "N", "VDD", "VSS"]
    return data


def terminal_on_earlier_pwell():
    data = base("triode_pair")
    data["groups"].append(plain_group("other", {"MC": {"d": "VREF", "g": "GA", "s": "VSS"},
                                                "MD": {"d": "DC", "g": "GB", "s": "VSS"}}))
    data["ports"] += ["GA", "GB", "DC"]
    return data


def two_wells_on_one_net():
    data = base("triode_pair")
    pmos = as_device(base(), "sg13_hv_pmos")
    data["groups"].insert(0, dict(pmos["groups"][0], name="other"))
    data["ports"] += ["DA", "DB", "GA", "GB"]
    return data


@pytest.mark.parametrize("make, key, net", [
    (shared_terminal, "groups[1].members.MC.d", "DA"),
    (terminal_on_later_pwell, "groups[1].isolated.pwell", "VREF"),
    (terminal_on_earlier_pwell, "groups[1].members.MC.d", "VREF"),
    (two_wells_on_one_net, "groups[1].isolated.nwell", "VDD"),
])
def test_net_between_groups_is_refused(tmp_path, make, key, net):
    refused(write(tmp_path, make()), key, f"{net} is also a net of group")


# the bound on a group's unit places

@pytest.mark.parametrize("case, edit, places", [
    ("row", lambda group: group.update(pattern="row", fingers=1, ratio=[499, 499]), 1000),
    ("row", lambda group: group.update(pattern="row", fingers=1, ratio=[499, 500]), 1001),
    ("row", lambda group: group.update(fingers=100000), 200002),
    ("row", lambda group: group.update(fingers=1, ratio=[2, 2], dummies=10000), 20004),
    ("split", lambda group: group.update(fingers=496), 1000),
    ("split", lambda group: group.update(fingers=498), 1004),
    ("cap", lambda group: group.update(ratio=[165, 166]), 999),
    ("cap", lambda group: group.update(ratio=[166, 166]), 1002),
])
def test_unit_places_bound(tmp_path, case, edit, places):
    data = {"row": base, "split": split_pair, "cap": lambda: as_device(base(), "cap_cmim")}[case]()
    edit(data["groups"][0])
    path = write(tmp_path, data)
    if places <= 1000:
        group = accepted(path).groups[0]
        units = [member.units for member in group.members]
        assert unit_places(group.device, group.pattern, units, group.dummies) == places
    else:
        refused(path, "groups[0]", f"{places} unit places, dummies counted, are over the bound of 1000")


@pytest.mark.parametrize("where, value, key, reason", [
    ("groups", {"name": "pair"}, "groups", "is not a list of groups"),
    ("groups", [], "groups", "needs at least one group"),
    ("members", ["MA", "MB"], "groups[0].members", "is not a mapping of member names"),
    ("members", {}, "groups[0].members", "needs at least one member"),
])
def test_wrong_container(tmp_path, where, value, key, reason):
    data = base()
    if where == "groups":
        data["groups"] = value
    else:
        data["groups"][0]["members"] = value
    refused(write(tmp_path, data), key, reason)
