"""Matching check"""

import math
import statistics
from dataclasses import dataclass, field

import klayout.db as db

from ..description import GRID_NM, KIT, DescriptionError, load, unit_places
from . import CheckError, layers, read_gds, region
from .extract import Extraction
from .matching_reference import body_nets, compare

LIMIT_NM = 5
CENTRED = ("common_centroid", "split_well")    # patterns whose members share one centroid

# A device is on its place when its centre lies less than half the 5 nm manufacturing grid from
# it, so a unit one grid step off its row's pitch fails.
PLACE_TOLERANCE_NM = GRID_NM / 2


@dataclass
class Report:
    findings: list = field(default_factory=list)
    naming: str = ""          # "labels" or "reference"
    offsets: dict = field(default_factory=dict)   # group -> (largest centroid distance in nm, member, member)


def um(nm):
    """Nanometres in um, to the nm, or to a tenth of one where a mean falls between"""
    text = f"{nm / 1000:.4f}"
    return text[:-1] if text.endswith("0") else text


def signed(nm):
    return ("+" if nm > 0 else "-" if nm < 0 else "") + um(abs(nm))


def counted(count, word):
    plural = word[:-1] + "ies" if word.endswith("y") else word + "s"
    return f"{count} {word if count == 1 else plural}"


def at(device):
    x, y = device.centre
    return f"({um(x)}, {um(y)})"


def check(gds_path, description=None):
    """Findings of one cell, an empty list when it passes"""
    return inspect(gds_path, description).findings


def inspect(gds_path, description=None):
    cell, extraction = read(gds_path, description)
    report = Report()
    units, dummies, names = sort_devices(cell, extraction, report)
    drawn = Drawn(extraction)
    for group in cell.groups:
        rules(cell, group, units, dummies[group.name], names, report, drawn)
    return report


class Drawn:
    """Tap Activ beside each device kind, and the merged n-wells that the devices' well indices name"""

    def __init__(self, extraction):
        layout, top = extraction.layout, extraction.top
        activ, psd, nwell = (region(layout, top, spec) for spec in (layers.ACTIV, layers.PSD, layers.NWELL))
        self.taps = {"sg13_hv_nmos": (activ & psd) - nwell, "sg13_hv_pmos": (activ & nwell) - psd}
        self.nwells = extraction.nwells


def read(gds_path, description):
    """The described cell and the extracted layout, or a CheckError"""
    if description is None:
        raise CheckError("the check needs the cell's description (--description CELL.yaml)")
    try:
        cell = load(description, KIT)
    except DescriptionError as error:
        raise CheckError(str(error)) from None
    layout, top = read_gds(gds_path)
    if top.name != cell.name:
        raise CheckError(f"the top cell is {top.name}, but the description is of {cell.name}")
    extraction = Extraction(layout, top)
    if not extraction.devices:
        raise CheckError("no devices extracted")
    return cell, extraction


def sort_devices(cell, extraction, report):
    """Member units and group dummies, with the nets named by labels or by the reference netlist"""
    report.naming = "labels"
    names, owners = label_names(extraction), {}
    if not described_nets(cell) <= set(names.values()):
        names, owners, matched = compare(extraction, cell)
        report.naming = "reference"
        if not matched:
            report.findings.append("the layout's netlist differs from the description's, and its nets "
                                   "carry too few labels to assign the units by")
    units, dummies = assign(cell, extraction.devices, names, owners, report.findings)
    return units, dummies, names


def label_names(extraction):
    return {net.cluster_id: net.name for net in extraction.circuit.each_net() if net.name}


def described_nets(cell):
    nets = set()
    for group in cell.groups:
        for member in group.members:
            nets |= set(member.nets.values())
        nets |= set(body_nets(cell, group))
        if group.is_mos:
            nets |= {cell.bulk(group, member) for member in group.members}
    return nets


def net_names(device, names):
    return {terminal: names.get(net.cluster_id) if net is not None else None
            for terminal, net in device.nets.items()}


def fits(group, member, device, nets):
    """Whether a device's nets are a member's, either diffusion as the source"""
    if group.device != device.device:
        return False
    if device.is_mos:
        return nets["G"] == member.nets["g"] and {nets["S"], nets["D"]} == {member.nets["s"], member.nets["d"]}
    return nets["top"] == member.nets["top"] and nets["bottom"] == member.nets["bottom"]


def dummy_of(cell, device, nets):
    """Groups the device can be a dummy of, with every terminal on a body net"""
    terminals = {nets[name] for name in (("S", "G", "D") if device.is_mos else ("top", "bottom"))}
    if len(terminals) != 1 or None in terminals:
        return []
    net = terminals.pop()
    return [group for group in cell.groups if group.device == device.device and net in body_nets(cell, group)]


def assign(cell, devices, names, owners, findings):
    """Sort devices into member units and group dummies"""
    members = {member.name: group for group in cell.groups for member in group.members}
    groups = {group.name: group for group in cell.groups}
    units = {name: [] for name in members}
    dummies = {name: [] for name in groups}
    loose = []

    # take members first, from the reference's pairing or else by their nets
    for device in devices:
        nets = net_names(device, names)
        owner = owners.get(device.id)
        if owner in members:
            units[owner].append(device)
            continue
        found = [member.name for group in cell.groups for member in group.members
                 if fits(group, member, device, nets)]
        if len(found) == 1:
            units[found[0]].append(device)
        elif found:
            findings.append(f"{device.device} at {at(device)} um fits members {' and '.join(found)} alike")
        else:
            loose.append((device, nets))

    # give each dummy to the nearest row of a group it can belong to
    for device, nets in loose:
        choices = dummy_of(cell, device, nets)
        if not choices:
            shown = ", ".join(f"{terminal}={net or '?'}" for terminal, net in nets.items())
            findings.append(f"{device.device} at {at(device)} um ({shown}) is no described unit or dummy")
            continue

        def distance(group):
            rows = [unit.centre[1] for member in group.members for unit in units[member.name]]
            return abs(statistics.median(rows) - device.centre[1]) if rows else math.inf

        dummies[min(choices, key=distance).name].append(device)
    return units, dummies


def rules(cell, group, units, dummies, names, report, drawn):
    findings = report.findings
    mine = {member.name: units[member.name] for member in group.members}
    counts(group, mine, findings)
    sizes(group, mine, dummies, findings)
    if group.is_mos:
        orientation(group, mine, names, findings)
    row = row_of(group, mine, dummies)
    centroids(group, mine, row, report)
    if group.split:
        wells(group, mine, dummies, names, findings, drawn)
    elif row:
        ends(group, [name for _, name in row], "its row", findings)
        spacing(group, row, strip_runs(group, row), "its row", findings)
        if group.is_mos:
            strips(group, row, drawn.taps[group.device], findings)
    if not group.is_mos and group.dummies:
        boundary(group, mine, dummies, findings)
        ring_rows(group, mine, dummies, row, findings)


def counts(group, mine, findings):
    for member in group.members:
        found = len(mine[member.name])
        if not found:
            findings.append(f"{group.name}: {member.name} has no devices, described {member.units} units")
        elif found != member.units:
            findings.append(f"{group.name}: {member.name} has {counted(found, 'unit')}, described {member.units}")


def size_text(group, size):
    if group.is_mos:
        return f"W {um(size[0])} L {um(size[1])} um"
    return f"{um(size[0])} x {um(size[1])} um"


def sizes(group, mine, dummies, findings):
    described = (group.w_nm, group.l_nm)
    what = "unit" if group.is_mos else "MIM"
    sets = [(name, devices) for name, devices in mine.items()] + [("dummies", dummies)]
    for name, devices in sets:
        odd = {}
        for device in devices:
            if device.size != described:
                odd[device.size] = odd.get(device.size, 0) + 1
        if odd:
            shown = ", ".join(f"{count} at {size_text(group, size)}" for size, count in sorted(odd.items()))
            owner = f"{name} has" if name != "dummies" else "its dummies have"
            findings.append(f"{group.name}: {owner} {shown} of {counted(len(devices), what)}, "
                            f"described {size_text(group, described)}")


def direction(device, member, names):
    """Angle of a unit's source-to-drain vector in whole degrees, so a longer gate keeps its way"""
    nets = net_names(device, names)
    source, drain = ("S", "D") if nets["S"] == member.nets["s"] else ("D", "S")
    first, second = device.boxes[source].center(), device.boxes[drain].center()
    return round(math.degrees(math.atan2(second.y - first.y, second.x - first.x))) % 360


def way_text(angle):
    return {0: "+x", 90: "+y", 180: "-x", 270: "-y"}.get(angle, f"{angle} degrees")


def orientation(group, mine, names, findings):
    ways = {}
    for member in group.members:
        for device in mine[member.name]:
            ways.setdefault(direction(device, member, names), []).append((member.name, device))
    if len(ways) < 2:
        return
    order = sorted(ways.items(), key=lambda item: -len(item[1]))
    parts = []
    for index, (angle, placed) in enumerate(order):
        tally = {}
        for name, _ in placed:
            tally[name] = tally.get(name, 0) + 1
        text = f"{way_text(angle)} for " + ", ".join(f"{name} x{count}" for name, count in tally.items())
        if index:
            text += " at " + " ".join(at(device) for _, device in placed)
        parts.append(text)
    findings.append(f"{group.name}: units point source to drain {len(ways)} ways: " + "; ".join(parts))


def row_of(group, mine, dummies):
    """Units and dummies of the members' row from left to right, each with its member name or None"""
    placed = [(device, name) for name, devices in mine.items() for device in devices]
    if not placed:
        return []
    middle = statistics.median(device.centre[1] for device, _ in placed)
    half = min(device.extent.height() for device, _ in placed) / 2
    placed += [(device, None) for device in dummies if abs(device.centre[1] - middle) <= half]
    return sorted(placed, key=lambda item: item[0].centre[0])


def centre_of(devices):
    return (sum(device.centre[0] for device in devices) / len(devices),
            sum(device.centre[1] for device in devices) / len(devices))


def places(group):
    """Member name of every unit place of an interdigitated row, None for a dummy"""
    names = [member.name for member in group.members]
    ends = [None] * group.dummies
    return ends + [name for _ in range(group.members[0].units) for name in names] + ends


def grid(group, row):
    """Where the sequence puts each place, from the drawn pitch and tap strip width

    The pitch is the median step between member units with no tap strip between them, and a
    strip's extra width the median excess of the steps across one. Steps out to a dummy count
    only where no two units are neighbours, because a cap array's end dummies stand further out.
    """
    strips = [index // group.taps if group.taps else 0 for index in range(len(row))]
    xs = [device.centre[0] for device, _ in row]
    steps = [(xs[index + 1] - xs[index], strips[index + 1] != strips[index]) for index in range(len(xs) - 1)]
    inner = [step for index, (step, across) in enumerate(steps)
             if not across and row[index][1] is not None and row[index + 1][1] is not None]
    plain = inner or [step for step, across in steps if not across]
    pitch = statistics.median(plain) if plain else 0
    wider = [step - pitch for step, across in steps if across]
    extra = statistics.median(wider) if wider else 0
    return [index * pitch + strips[index] * extra for index in range(len(row))], pitch, extra


def centroids(group, mine, row, report):
    placed = [member for member in group.members if mine[member.name]]
    if len(placed) < 2:
        return
    centre = {member.name: centre_of(mine[member.name]) for member in placed}
    largest = (-1.0, None, None)
    for index, first in enumerate(placed):
        for second in placed[index + 1:]:
            dx = centre[second.name][0] - centre[first.name][0]
            dy = centre[second.name][1] - centre[first.name][1]
            distance = math.hypot(dx, dy)
            if distance > largest[0]:
                largest = (distance, first.name, second.name)
            line = rule_line(group, first.name, second.name, dx, dy, row)
            if line:
                report.findings.append(f"{group.name}: {line}")
    report.offsets[group.name] = largest


def rule_line(group, first, second, dx, dy, row):
    """The centroid rule of the group's pattern for one pair of members, a finding or None"""
    apart = f"({second} from {first}: dx {signed(dx)}, dy {signed(dy)} um)"
    limit = f"limit {um(LIMIT_NM)} um"
    if group.pattern in CENTRED:
        distance = math.hypot(dx, dy)
        if distance > LIMIT_NM + 1e-6:
            return f"centroids of {first} and {second} are {um(distance)} um apart {apart}, {limit}"
    elif group.pattern == "interdigitated":
        # Leave a row of the wrong length to the count and dummy findings, which fail it anyway.
        order = places(group)
        if len(row) != len(order):
            return None
        model, pitch, extra = grid(group, row)
        means = [statistics.mean(x for x, name in zip(model, order) if name == member) for member in (first, second)]
        expected = abs(means[1] - means[0])
        error = math.hypot(abs(dx) - expected, dy)
        if error > LIMIT_NM + 1e-6:
            drawn = f"a pitch of {um(pitch)} um" + (f" and {um(extra)} um more across each tap strip" if extra else "")
            return (f"centroids of {first} and {second} are off the pattern by {um(error)} um {apart}, "
                    f"where its places at {drawn} give {um(expected)} um across and none up, {limit}")
    return None


def ends(group, labels, where, findings):
    """Dummies at each end of a run of units, and any among them"""
    members = [index for index, name in enumerate(labels) if name is not None]
    if not members:
        return
    left, right = members[0], len(labels) - 1 - members[-1]
    among = sum(1 for name in labels[members[0]:members[-1] + 1] if name is None)
    for side, count in (("left", left), ("right", right)):
        if count != group.dummies:
            findings.append(f"{group.name}: {counted(count, 'dummy')} at the {side} end of {where}, "
                            f"described {group.dummies}")
    if among:
        findings.append(f"{group.name}: {counted(among, 'dummy')} between the units of {where}")


def wells(group, mine, dummies, names, findings, drawn):
    """Split-well pair: each member in two n-wells on its own source, wells A B B A"""
    first, second = group.members

    # check each unit's body is its member's source
    for member in group.members:
        wrong = {}
        for device in mine[member.name]:
            body = net_names(device, names)["B"]
            if body != member.nets["s"]:
                wrong[body] = wrong.get(body, 0) + 1
        for body, count in wrong.items():
            findings.append(f"{group.name}: {member.name} has {counted(count, 'unit')} in an n-well on "
                            f"{body or 'an unnamed net'}, not on its source {member.nets['s']}")

    # sort the devices into n-wells, left to right
    placed = [(device, name) for name, devices in mine.items() for device in devices] + \
        [(device, None) for device in dummies]
    by_well = {}
    for device, name in placed:
        by_well.setdefault(device.well, []).append((device, name))
    runs = sorted(by_well.values(), key=lambda run: min(device.centre[0] for device, _ in run))
    if len(runs) != 4:
        findings.append(f"{group.name}: the pair sits in {len(runs)} n-wells, described four")
    held = []
    for index, run in enumerate(runs):
        run.sort(key=lambda item: item[0].centre[0])
        names_in = sorted({name for _, name in run if name is not None})
        left, right = run[0][0].extent.left, run[-1][0].extent.right
        where = f"n-well {index + 1} ({um(left)} to {um(right)} um)"
        if len(names_in) > 1:
            findings.append(f"{group.name}: {where} holds {' and '.join(names_in)}")
        held.append(names_in[0] if len(names_in) == 1 else "?")
        ends(group, [name for _, name in run], where, findings)
    expected = [first.name, second.name, second.name, first.name]
    if len(runs) == 4 and held != expected:
        findings.append(f"{group.name}: n-wells hold {' '.join(held)} from left to right, "
                        f"described {' '.join(expected)}")

    # hold every well on one pitch, and the steps from one well to the next alike
    row = [item for run in runs for item in run]
    spacing(group, row, [index for index, run in enumerate(runs) for _ in run], "its n-wells", findings)
    if len(runs) == 4:
        outlines(group, runs, drawn, findings)


def outlines(group, runs, drawn, findings):
    """Each n-well and its n+ ring drawn the same about the well's own gates in all four wells"""
    sides = ("left", "right", "bottom", "top")
    measured = []
    for run in runs:
        well = run[0][0].well
        if well is None:
            return
        polygon = drawn.nwells[well]
        ring = (drawn.taps["sg13_hv_pmos"] & db.Region(polygon)).bbox()
        (first_x, y), last_x = run[0][0].centre, run[-1][0].centre[0]
        measured.append({(part, side): distance for part, box in (("n-well", polygon.bbox()), ("n+ ring", ring))
                         for side, distance in zip(sides, (first_x - box.left, box.right - last_x,
                                                           y - box.bottom, box.top - y))})
    for key in measured[0]:
        usual = statistics.median(edges[key] for edges in measured)
        for index, edges in enumerate(measured):
            if abs(edges[key] - usual) >= PLACE_TOLERANCE_NM:
                part, side = key
                findings.append(f"{group.name}: the {side} edge of the {part} of n-well {index + 1} stands "
                                f"{um(edges[key])} um from its gates, {signed(edges[key] - usual)} um off the other wells")


def boundary(group, mine, dummies, findings):
    """With a dummy ring, no member MIM on the array's outer edge"""
    outline = None
    for device in [device for devices in mine.values() for device in devices] + dummies:
        outline = device.extent if outline is None else outline + device.extent
    for name, devices in mine.items():
        edge = [device for device in devices if device.extent.left == outline.left or
                device.extent.right == outline.right or device.extent.bottom == outline.bottom or
                device.extent.top == outline.top]
        if edge:
            findings.append(f"{group.name}: {name} has {counted(len(edge), 'unit')} on the array's outer edge, at "
                            + " ".join(at(device) for device in edge))


def strip_runs(group, row):
    """Run of each place of a row between tap strips, or None when the row is not of its described length"""
    if not group.taps:
        return [0] * len(row)
    units = [member.units for member in group.members]
    if len(row) != unit_places(group.device, group.pattern, units, group.dummies):
        return None
    return [index // group.taps for index in range(len(row))]


def spacing(group, row, runs, where, findings):
    """Every unit of a row on one pitch, and every step across a tap strip or between wells alike

    A cap array's end dummies stand further out than its pitch, so there the rule holds the
    member units, and the two end dummies only to stand alike. A row whose places cannot be
    told (the wrong length with tap strips) is left to the count and dummy findings.
    """
    if runs is None or len(row) < 2:
        return
    held = [index for index, (_, name) in enumerate(row) if group.is_mos or name is not None]
    xs = {index: row[index][0].centre[0] for index in held}

    # take the pitch as the median step within runs
    pairs = [(index, index + 1) for index in held if index + 1 in xs and runs[index] == runs[index + 1]]
    steps = [xs[after] - xs[before] for before, after in pairs]
    pitch = statistics.median(steps) if steps else 0

    # set each run where most of its devices sit and name each device off its place
    starts = {}
    for run in sorted({runs[index] for index in held}):
        starts[run] = statistics.median(xs[index] - index * pitch for index in held if runs[index] == run)
    for index in held:
        error = xs[index] - index * pitch - starts[runs[index]]
        if abs(error) >= PLACE_TOLERANCE_NM:
            device, name = row[index]
            findings.append(f"{group.name}: {name or 'a dummy'} at {at(device)} um is {signed(error)} um "
                            f"off its place along {where}, at a pitch of {um(pitch)} um")

    # hold the steps across tap strips, or from one well to the next, alike
    order = sorted(starts)
    gaps = [(first, starts[second] - starts[first]) for first, second in zip(order, order[1:])]
    if len(gaps) > 1:
        usual = statistics.median(gap for _, gap in gaps)
        for run, gap in gaps:
            if abs(gap - usual) >= PLACE_TOLERANCE_NM:
                last = max(index for index in held if runs[index] == run)
                findings.append(f"{group.name}: the gap after {row[last][1] or 'a dummy'} at {at(row[last][0])} um "
                                f"along {where} is {signed(gap - usual)} um off the other gaps")

    # hold every device of the row on one line
    middle = statistics.median(device.centre[1] for device, _ in row)
    for device, name in row:
        error = device.centre[1] - middle
        if abs(error) >= PLACE_TOLERANCE_NM:
            findings.append(f"{group.name}: {name or 'a dummy'} at {at(device)} um is {signed(error)} um "
                            f"off the line of {where}")

    # hold a cap array's two end dummies alike
    if not group.is_mos and held and row[0][1] is None and row[-1][1] is None:
        left = xs[held[0]] - row[0][0].centre[0]
        right = row[-1][0].centre[0] - xs[held[-1]]
        if abs(left - right) >= PLACE_TOLERANCE_NM:
            findings.append(f"{group.name}: its end dummies stand {um(left)} and {um(right)} um "
                            f"from the end units, not alike")


def strips(group, row, taps, findings):
    """The described count of tap strips across a row, each midway between the gates beside it"""
    boxes = [device.extent for device, _ in row]
    band = db.Box(min(box.left for box in boxes), min(box.bottom for box in boxes),
                  max(box.right for box in boxes), max(box.top for box in boxes))
    found = sorted((polygon.bbox() for polygon in (taps & db.Region(band)).each_merged()
                    if polygon.bbox().height() == band.height()), key=lambda box: box.left)
    units = [member.units for member in group.members]
    places = unit_places(group.device, group.pattern, units, group.dummies)
    described = places // group.taps - 1 if group.taps else 0
    if len(found) != described:
        findings.append(f"{group.name}: {counted(len(found), 'tap strip')} across its row, described {described}")
    xs = [device.centre[0] for device, _ in row]
    for strip in found:
        middle = strip.center().x
        left = max((x for x in xs if x < middle), default=None)
        right = min((x for x in xs if x > middle), default=None)
        if left is None or right is None:
            continue
        if abs((middle - left) - (right - middle)) >= PLACE_TOLERANCE_NM:
            findings.append(f"{group.name}: the tap strip at x {um(middle)} um stands {um(middle - left)} um from the "
                            f"gate on its left and {um(right - middle)} um from the one on its right, not midway")


def ring_rows(group, mine, dummies, row, findings):
    """A cap array's rows of dummies above and below its units, full, on the units' columns"""
    inside = {id(device) for device, _ in row}
    placed = [device for devices in mine.values() for device in devices]
    if not placed:
        return
    middle = statistics.median(device.centre[1] for device in placed)
    described = sum(member.units for member in group.members) + 2 * group.dummies
    columns = [device.centre[0] for device, _ in row] if len(row) == described else None
    heights = []
    for side, sign in (("above", 1), ("below", -1)):
        found = sorted((device for device in dummies
                        if id(device) not in inside and sign * (device.centre[1] - middle) > 0),
                       key=lambda device: device.centre[0])
        if len(found) != described:
            findings.append(f"{group.name}: {counted(len(found), 'dummy')} in the row {side} its units, "
                            f"described {described}")
        if not found:
            continue
        level = statistics.median(device.centre[1] for device in found)
        heights.append(abs(level - middle))
        for device in found:
            if abs(device.centre[1] - level) >= PLACE_TOLERANCE_NM:
                findings.append(f"{group.name}: a dummy at {at(device)} um is {signed(device.centre[1] - level)} um "
                                f"off the line of the row {side} its units")

        # name each column of the units' row with no dummy, and each dummy off every column
        if columns is None:
            continue
        for x in columns:
            if not any(abs(device.centre[0] - x) < PLACE_TOLERANCE_NM for device in found):
                findings.append(f"{group.name}: no dummy {side} the place at x {um(x)} um")
        for device in found:
            nearest = min(columns, key=lambda x: abs(device.centre[0] - x))
            if abs(device.centre[0] - nearest) >= PLACE_TOLERANCE_NM:
                findings.append(f"{group.name}: a dummy at {at(device)} um is {signed(device.centre[0] - nearest)} um "
                                f"off the column of the place at x {um(nearest)} um")
    if len(heights) == 2 and abs(heights[0] - heights[1]) >= PLACE_TOLERANCE_NM:
        findings.append(f"{group.name}: the rows of dummies stand {um(heights[0])} um above and "
                        f"{um(heights[1])} um below its units, not alike")
