"""Cell descriptions in YAML"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

KIT = "ihp-sg13g2"
GRID_NM = 5

# per-finger minimum width and the shortest rated length, in nm
DEVICES = {
    "sg13_hv_nmos": {"w_min": 300, "l_min": 600, "pcell": "nmosHV"},
    "sg13_hv_pmos": {"w_min": 300, "l_min": 500, "pcell": "pmosHV"},
    "cap_cmim": {"w_min": 1140, "l_min": 1140, "pcell": "cmim"},
}
MOS_TERMINALS = ("d", "g", "s")
CAP_TERMINALS = ("top", "bottom")
PATTERNS = ("row", "interdigitated", "common_centroid", "split_well")
CAP_AREA_MAX_UM2 = 5625         # MIM.g, the largest cap_cmim
WIDTH_MAX_NM = 30000            # wider fingers leave their middle beyond LU.b's 20 um from the ring
UNIT_PLACES_MAX = 1000          # unit places of one group, dummies counted
RING_KINDS = ("substrate",)

CELL_KEYS = {"cell", "kit", "groups", "ring", "ports"}
GROUP_KEYS = {"name", "device", "isolated", "nwell", "w", "l", "fingers",
              "members", "ratio", "pattern", "dummies", "taps"}
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
SIZE = re.compile(r"^([0-9]+(?:\.[0-9]+)?)\s*(u|n)$")


class _KeyTwice(Exception):
    def __init__(self, key, line):
        self.key, self.line = key, line


class _UniqueKeyLoader(yaml.SafeLoader):
    """Safe loader that refuses a key given twice in one mapping"""

    def construct_mapping(self, node, deep=False):
        # Check the keys before the merge, so a key can still override one taken from '<<'.
        seen = set()
        for key_node, _ in node.value:
            if isinstance(key_node, yaml.ScalarNode):
                key = self.construct_object(key_node)
                if key in seen:
                    raise _KeyTwice(key, key_node.start_mark.line + 1)
                seen.add(key)
        return super().construct_mapping(node, deep)


class DescriptionError(Exception):
    def __init__(self, path, key, reason):
        self.path, self.key, self.reason = str(path), key, reason
        super().__init__(f"{self.path}: {key}: {reason}")


@dataclass
class Member:
    name: str
    nets: dict          # terminal -> net
    units: int          # fingers drawn for this member


@dataclass
class Group:
    name: str
    device: str
    w_nm: int
    l_nm: int
    fingers: int
    members: list
    pattern: str
    dummies: int
    isolated: dict = None    # {"pwell": net, "nwell": net}
    nwell: str = None
    taps: int = 0            # a tap strip after every this many units, 0 for none

    @property
    def is_mos(self):
        return self.device != "cap_cmim"

    @property
    def split(self):
        return self.pattern == "split_well"

    @property
    def bulk(self):
        """Net of the body of every member and dummy, None where each member has its own"""
        if self.split:
            return None
        if self.device == "sg13_hv_pmos":
            return self.nwell
        if self.isolated:
            return self.isolated["pwell"]
        return None       # the cell's substrate ring net


@dataclass
class Cell:
    name: str
    path: str
    groups: list
    ring: dict
    ports: list
    kit: str = KIT
    nets: dict = field(default_factory=dict)

    def bulk(self, group, member=None):
        """Body net of a group's member, or of its dummies when no member is named"""
        if group.split:
            return (member or group.members[0]).nets["s"]
        return group.bulk or self.ring["net"]

    def member(self, name):
        for group in self.groups:
            for member in group.members:
                if member.name == name:
                    return group, member
        raise KeyError(name)


def size_nm(text, path, key):
    """Parse '2u' or '500n' to whole nanometres"""
    if isinstance(text, bool) or not isinstance(text, str):
        raise DescriptionError(path, key, f"{text!r} needs a unit, as '2u' or '500n'")
    match = SIZE.match(text.strip())
    if not match:
        raise DescriptionError(path, key, f"{text!r} is not a size, as '2u' or '500n'")
    scale = 1000 if match.group(2) == "u" else 1
    value = float(match.group(1)) * scale
    nm = round(value)
    if abs(value - nm) > 1e-6 or nm % GRID_NM:
        raise DescriptionError(path, key, f"{text} is off the {GRID_NM} nm grid")
    return nm


def format_um(nm):
    """Write nanometres as a SPICE or PCell size in um"""
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text + "u"


def _count(value, path, key, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DescriptionError(path, key, f"{value!r} is not a whole number")
    if value < least:
        raise DescriptionError(path, key, f"{value} is under {least}")
    return value


def _name(value, path, key):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise DescriptionError(path, key, f"{value!r} is not a net or device name")
    return value


def _unknown(data, allowed, path, key):
    if not isinstance(data, dict):
        raise DescriptionError(path, key, "is not a mapping")
    extra = sorted(set(data) - allowed, key=str)
    if extra:
        raise DescriptionError(path, f"{key}.{extra[0]}" if key else str(extra[0]), "unknown key")


def _require(data, keys, path, key):
    for name in keys:
        if name not in data:
            raise DescriptionError(path, f"{key}.{name}" if key else name, "is missing")


def holds_ratio(pattern, units):
    """Whether a pattern can place members of these unit counts"""
    if pattern in ("row", "split_well"):
        return True       # a split_well pair has its own refusals
    if len(units) < 2:
        return False
    if pattern == "interdigitated":
        return len(set(units)) == 1
    # a palindrome holds at most one member of odd count, in its middle
    return sum(count % 2 for count in units) <= 1


def unit_places(device, pattern, units, dummies):
    """Units and dummies that a group draws"""
    if device == "cap_cmim":
        return (sum(units) + 2 * dummies) * (1 + 2 * dummies)     # a ring of dummies around the row
    if pattern == "split_well":
        return sum(units) + 8 * dummies                           # dummies at both ends of four wells
    return sum(units) + 2 * dummies


def _group(data, index, path):
    key = f"groups[{index}]"
    _unknown(data, GROUP_KEYS, path, key)
    _require(data, ("name", "device", "w", "l", "members", "pattern"), path, key)
    name = _name(data["name"], path, f"{key}.name")

    device = data["device"]
    if not isinstance(device, str) or device not in DEVICES:
        raise DescriptionError(path, f"{key}.device", f"unknown device type {device!r}")
    limits = DEVICES[device]

    w_nm = size_nm(data["w"], path, f"{key}.w")
    l_nm = size_nm(data["l"], path, f"{key}.l")
    if w_nm < limits["w_min"]:
        raise DescriptionError(path, f"{key}.w",
                               f"{data['w']} is under the minimum of {format_um(limits['w_min'])} for {device}")
    if l_nm < limits["l_min"]:
        what = f"the kit's minimum for {device}" if device == "cap_cmim" else f"the shortest {device} rated for 3.3 V"
        raise DescriptionError(path, f"{key}.l", f"{data['l']} is under {format_um(limits['l_min'])}, {what}")

    fingers = _count(data.get("fingers", 1), path, f"{key}.fingers", 1)
    dummies = _count(data.get("dummies", 0), path, f"{key}.dummies", 0)

    members_data = data["members"]
    if not isinstance(members_data, dict):
        raise DescriptionError(path, f"{key}.members", "is not a mapping of member names to their nets")
    if not members_data:
        raise DescriptionError(path, f"{key}.members", "needs at least one member")
    ratio = data.get("ratio", [1] * len(members_data))
    if not isinstance(ratio, list) or len(ratio) != len(members_data):
        raise DescriptionError(path, f"{key}.ratio", f"needs one entry for each of the {len(members_data)} members")
    ratio = [_count(value, path, f"{key}.ratio", 1) for value in ratio]

    terminals = MOS_TERMINALS if device != "cap_cmim" else CAP_TERMINALS
    members = []
    for (member_name, nets), count in zip(members_data.items(), ratio):
        member_key = f"{key}.members.{member_name}"
        _name(member_name, path, member_key)
        _unknown(nets, set(terminals), path, member_key)
        _require(nets, terminals, path, member_key)
        nets = {terminal: _name(nets[terminal], path, f"{member_key}.{terminal}") for terminal in terminals}
        members.append(Member(member_name, nets, count * fingers))

    pattern = data["pattern"]
    if pattern not in PATTERNS:
        raise DescriptionError(path, f"{key}.pattern", f"unknown pattern {pattern!r}")
    units = [member.units for member in members]
    if not holds_ratio(pattern, units):
        raise DescriptionError(path, f"{key}.pattern",
                               f"{pattern} cannot hold members of {units} units")

    places = unit_places(device, pattern, units, dummies)
    if places > UNIT_PLACES_MAX:
        raise DescriptionError(path, key, f"{places} unit places, dummies counted, are over the bound "
                               f"of {UNIT_PLACES_MAX} for one group")

    isolated = data.get("isolated")
    if isolated is not None:
        if device != "sg13_hv_nmos":
            raise DescriptionError(path, f"{key}.isolated", f"only sg13_hv_nmos can be isolated, not {device}")
        _unknown(isolated, {"pwell", "nwell"}, path, f"{key}.isolated")
        _require(isolated, ("pwell", "nwell"), path, f"{key}.isolated")
        isolated = {well: _name(isolated[well], path, f"{key}.isolated.{well}") for well in ("pwell", "nwell")}
    nwell = data.get("nwell")
    if pattern == "split_well":
        if nwell is not None:
            raise DescriptionError(path, f"{key}.nwell", "a split_well member's well is its own source net")
    elif device == "sg13_hv_pmos":
        if nwell is None:
            raise DescriptionError(path, f"{key}.nwell", "is missing, and every sg13_hv_pmos group needs its well net")
        nwell = _name(nwell, path, f"{key}.nwell")
    elif nwell is not None:
        raise DescriptionError(path, f"{key}.nwell", f"only an sg13_hv_pmos group has an n-well, not {device}")

    taps = 0
    if "taps" in data:
        taps = _count(data["taps"], path, f"{key}.taps", 1)
        if device == "cap_cmim" or pattern == "split_well":
            what = "a cap_cmim array" if device == "cap_cmim" else "a split_well pair, whose wells have rings of their own"
            raise DescriptionError(path, f"{key}.taps", f"{what} has no tap strips")
        if places % taps or taps >= places:
            raise DescriptionError(path, f"{key}.taps", f"{places} unit places, dummies counted, "
                                   f"cannot be cut into equal runs of {taps}")

    if pattern == "split_well":
        _split_well(members, dummies, device, data, path, key)
    if device == "cap_cmim":
        _cap_array(members, fingers, dummies, w_nm, l_nm, data, path, key)
    elif w_nm > WIDTH_MAX_NM:
        raise DescriptionError(path, f"{key}.w", f"{data['w']} is over {format_um(WIDTH_MAX_NM)}, which would leave "
                               "the middle of a finger more than 20 um from the ring (LU.b); use more fingers")

    return Group(name, device, w_nm, l_nm, fingers, members, pattern, dummies, isolated, nwell, taps)


def _split_well(members, dummies, device, data, path, key):
    """Two PMOS members, each in two wells on its own source"""
    if device != "sg13_hv_pmos":
        raise DescriptionError(path, f"{key}.pattern", f"split_well is for sg13_hv_pmos, not {device}")
    if len(members) != 2:
        raise DescriptionError(path, f"{key}.members", f"split_well needs exactly two members, not {len(members)}")
    first, second = members
    if first.units != second.units or first.units % 2:
        raise DescriptionError(path, f"{key}.pattern", "split_well needs equal, even unit counts "
                               f"for its four wells, not {[first.units, second.units]}")
    if first.nets["s"] == second.nets["s"]:
        raise DescriptionError(path, f"{key}.members.{second.name}.s",
                               f"both wells would be on {first.nets['s']}; use common_centroid in one well")


def _cap_array(members, fingers, dummies, w_nm, l_nm, data, path, key):
    """Unit capacitors on one bottom plate"""
    if fingers != 1:
        raise DescriptionError(path, f"{key}.fingers", "a cap_cmim unit has no fingers; give the ratio instead")
    if dummies > 1:
        raise DescriptionError(path, f"{key}.dummies", "a cap_cmim array has one ring of dummy units or none")
    if w_nm * l_nm > CAP_AREA_MAX_UM2 * 1_000_000:
        raise DescriptionError(path, f"{key}.w", f"{data['w']} by {data['l']} is over the kit's "
                               f"largest cap_cmim of {CAP_AREA_MAX_UM2} um2 (MIM.g)")
    bottom = members[0].nets["bottom"]
    for member in members:
        if member.nets["bottom"] != bottom:
            raise DescriptionError(path, f"{key}.members.{member.name}.bottom",
                                   f"every member of an array shares the bottom plate {bottom}")
        if member.nets["top"] == bottom:
            raise DescriptionError(path, f"{key}.members.{member.name}.top", "is the bottom plate's net")


def touches(cell):
    """Device terminals and ties on each net"""
    count = {}

    def add(net, what):
        count.setdefault(net, []).append(what)

    add(cell.ring["net"], "ring")
    for group in cell.groups:
        for member in group.members:
            for terminal, net in member.nets.items():
                add(net, f"{member.name}.{terminal}")
        if group.isolated:
            add(group.isolated["pwell"], f"{group.name} p-well tie")
            add(group.isolated["nwell"], f"{group.name} n-well wall")
        if group.nwell:
            add(group.nwell, f"{group.name} n-well tie")
        if group.split:
            for member in group.members:
                add(member.nets["s"], f"{member.name} n-well tie")
    return count


def validate(data, path, kit):
    """Build a Cell from parsed YAML, or raise DescriptionError"""
    _unknown(data, CELL_KEYS, path, "")
    _require(data, ("cell", "groups", "ring", "ports"), path, "")

    named_kit = data.get("kit", kit)
    for given in (kit, named_kit):
        if given != KIT:
            raise DescriptionError(path, "kit", f"{given!r} is not supported; only {KIT} is")

    name = _name(data["cell"], path, "cell")
    if Path(path).stem != name:
        raise DescriptionError(path, "cell", f"{name} differs from the file's name {Path(path).stem}")

    groups_data = data["groups"]
    if not isinstance(groups_data, list):
        raise DescriptionError(path, "groups", "is not a list of groups")
    if not groups_data:
        raise DescriptionError(path, "groups", "needs at least one group")
    groups = [_group(group, index, path) for index, group in enumerate(groups_data)]

    # names are compared as SPICE and LVS read them, without case
    seen = set()
    for index, group in enumerate(groups):
        dummy = [f"{group.name}_dummy"] if group.dummies else []
        dummy += [f"{group.name}_dummy_{member.name}" for member in group.members] if group.dummies else []
        dummy += [f"{member.name}_{k}" for member in group.members for k in range(member.units)] \
            if not group.is_mos else []
        for label in [group.name] + [member.name for member in group.members] + dummy:
            if label.lower() in seen:
                raise DescriptionError(path, f"groups[{index}]", f"name {label} is used twice")
            seen.add(label.lower())

    ring = data["ring"]
    if ring is None:
        raise DescriptionError(path, "ring", "is missing, and every analog cell needs a guard ring")
    _unknown(ring, {"kind", "net"}, path, "ring")
    _require(ring, ("kind", "net"), path, "ring")
    if ring["kind"] not in RING_KINDS:
        raise DescriptionError(path, "ring.kind", f"unknown ring kind {ring['kind']!r}")
    ring = {"kind": ring["kind"], "net": _name(ring["net"], path, "ring.net")}

    # Refuse a well on the ring's net, because its tie is drawn apart from the substrate ring
    # and the two would be unjoined pieces of one net. Both wells on one net short the isolation.
    for index, group in enumerate(groups):
        wells = [(f"groups[{index}].isolated.{well}", group.isolated[well])
                 for well in ("pwell", "nwell")] if group.isolated else []
        wells += [(f"groups[{index}].nwell", group.nwell)] if group.nwell else []
        wells += [(f"groups[{index}].members.{member.name}.s", member.nets["s"])
                  for member in group.members] if group.split else []
        for key, net in wells:
            if net == ring["net"]:
                raise DescriptionError(path, key, f"{net} is the ring's net, and a well tie drawn apart "
                                       "from the substrate ring would leave it in two unjoined pieces")
        if group.isolated and group.isolated["pwell"] == group.isolated["nwell"]:
            raise DescriptionError(path, f"groups[{index}].isolated",
                                   "the p-well and the n-well wall need nets of their own")

    ports = data["ports"]
    if not isinstance(ports, list) or not ports:
        raise DescriptionError(path, "ports", "needs at least one port")
    ports = [_name(port, path, "ports") for port in ports]
    if len(set(ports)) != len(ports):
        raise DescriptionError(path, "ports", "a port is listed twice")

    cell = Cell(name, str(path), groups, ring, ports, KIT)
    cell.nets = touches(cell)

    # A terminal on its group's body net is strapped to the group's own ring; one on the ring's
    # net or on its group's n-well wall net is joined by its track; a split-well member's drain
    # or gate on the other member's source shares that source's bus. Refuse what is not joined.
    for index, group in enumerate(groups):
        for member in group.members:
            for terminal, net in member.nets.items():
                key = f"groups[{index}].members.{member.name}.{terminal}"
                if not group.is_mos and net == ring["net"]:
                    raise DescriptionError(path, key, f"{net} is the ring's net, and a cap_cmim plate "
                                           "is not joined to the ring yet")
                if group.split and terminal != "s" and net == member.nets["s"]:
                    raise DescriptionError(path, key, f"{net} is {member.name}'s own source and well, "
                                           "which leaves the device shorted or off")
    owner = {}
    for index, group in enumerate(groups):
        keyed = [(f"groups[{index}].members.{member.name}.{terminal}", net)
                 for member in group.members for terminal, net in member.nets.items()]
        keyed += [(f"groups[{index}].isolated.{well}", group.isolated[well])
                  for well in ("pwell", "nwell")] if group.isolated else []
        keyed += [(f"groups[{index}].nwell", group.nwell)] if group.nwell else []
        for key, net in keyed:
            if net != ring["net"] and owner.setdefault(net, group.name) != group.name:
                raise DescriptionError(path, key, f"{net} is also a net of group {owner[net]}, "
                                       "and routing between groups is not built yet")
    for port in ports:
        if port not in cell.nets:
            raise DescriptionError(path, "ports", f"port {port} touches no device")
    for tie in [ring["net"]] + [g.isolated[w] for g in groups if g.isolated for w in ("pwell", "nwell")] \
            + [g.nwell for g in groups if g.nwell] + [m.nets["s"] for g in groups if g.split for m in g.members]:
        if tie not in ports:
            raise DescriptionError(path, "ports", f"tie net {tie} is not a port")

    spelled = {}
    for net in cell.nets:
        other = spelled.setdefault(net.lower(), net)
        if other != net:
            raise DescriptionError(path, "groups", f"nets {other} and {net} differ only in case")
    for net, terminals in cell.nets.items():
        if len(terminals) + (net in ports) < 2:
            raise DescriptionError(path, "groups", f"net {net} touches only {terminals[0]}")
    return cell


def load(path, kit):
    """Read and validate one cell description"""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise DescriptionError(path, "file", f"cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DescriptionError(path, "file", "is not UTF-8 text") from None
    try:
        data = yaml.load(text, Loader=_UniqueKeyLoader)
    except _KeyTwice as error:
        raise DescriptionError(path, str(error.key), f"is given twice, at line {error.line}") from None
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        raise DescriptionError(path, "yaml", f"not valid YAML{where}") from None
    if not isinstance(data, dict):
        raise DescriptionError(path, "yaml", "the file is not a mapping of keys")
    return validate(data, path, kit)
