"""Reference netlist for matching"""

import klayout.db as db

# sizes are the matching rules' own business, so the pairing goes by nets alone
IGNORED = {"cap_cmim": (db.DeviceClassCapacitor.PARAM_C,),
           "sg13_hv_nmos": (db.DeviceClassMOS4Transistor.PARAM_W, db.DeviceClassMOS4Transistor.PARAM_L),
           "sg13_hv_pmos": (db.DeviceClassMOS4Transistor.PARAM_W, db.DeviceClassMOS4Transistor.PARAM_L)}


def body_nets(cell, group):
    """Nets a dummy of the group may sit on, one a well for a split-well pair"""
    if group.split:
        return [member.nets["s"] for member in group.members]
    return [cell.bulk(group)]


def reference(cell):
    """One device a described unit, each named after its member"""
    netlist = db.Netlist()
    circuit = db.Circuit()
    circuit.name = cell.name
    netlist.add(circuit)
    classes, nets = {}, {}

    def net(name):
        if name not in nets:
            nets[name] = circuit.create_net(name)
        return nets[name]

    def add(group, name, terminals):
        if group.device not in classes:
            kind = db.DeviceClassCapacitor() if not group.is_mos else db.DeviceClassMOS4Transistor()
            kind.name = group.device
            netlist.add(kind)
            classes[group.device] = kind
        device = circuit.create_device(classes[group.device], name)
        for terminal, net_name in terminals.items():
            device.connect_terminal(terminal, net(net_name))

    for group in cell.groups:
        for member in group.members:
            for index in range(member.units):
                if group.is_mos:
                    nets_of = {"S": member.nets["s"], "G": member.nets["g"], "D": member.nets["d"],
                               "B": cell.bulk(group, member)}
                else:
                    nets_of = {"A": member.nets["top"], "B": member.nets["bottom"]}
                add(group, f"{member.name}.{index}", nets_of)
    return netlist


def shorted(device):
    """Whether every terminal but the body is on one net, as on a dummy"""
    mos = device.device_class().name != "cap_cmim"
    nets = [device.net_for_terminal(terminal.id()) for terminal in device.device_class().terminal_definitions()
            if not (mos and terminal.name == "B")]
    return None not in nets and len({net.cluster_id for net in nets}) == 1


def compare(extraction, cell):
    """Net names and members of the layout's devices from a comparison with the reference

    Returns layout net cluster id -> described net, layout device id -> member, and whether
    the two netlists matched.
    """
    lvs = extraction.lvs
    lvs.reference = reference(cell)
    target = lvs.reference.circuit_by_name(cell.name)

    # Leave the dummies out of both sides, because the description does not say how many a
    # cap ring holds and a missing dummy would otherwise throw the whole pairing.
    for device in list(extraction.circuit.each_device()):
        if shorted(device):
            extraction.circuit.remove_device(device)

    for netlist in (extraction.lvs.netlist(), lvs.reference):
        for kind in netlist.each_device_class():
            ignored = None
            for parameter in IGNORED.get(kind.name, ()):
                one = db.EqualDeviceParameters.ignore(parameter)
                ignored = one if ignored is None else ignored + one
            kind.equal_parameters = ignored

    # seed the pairing with whatever nets carry labels
    comparer = db.NetlistComparer()
    for net in extraction.circuit.each_net():
        other = target.net_by_name(net.name) if net.name else None
        if other is not None:
            comparer.same_nets(net, other)
    matched = lvs.compare(comparer)

    # read the net and device pairs
    xref = lvs.xref()
    names, owners = {}, {}
    for net in extraction.circuit.each_net():
        other = xref.other_net_for(net)
        if other is not None and other.name:
            names[net.cluster_id] = other.name
    for device in extraction.circuit.each_device():
        other = xref.other_device_for(device)
        if other is not None:
            owners[device.id()] = other.name.split(".")[0]
    return names, owners, matched
