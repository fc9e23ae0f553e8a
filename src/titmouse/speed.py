"""Speed budget of the multiplier"""

import math
from dataclasses import dataclass

import numpy as np

from .analysis import (SPEC_CORNERS, SUPPLY_LIMIT_UA, AnalysisError, Figure, Intent, KitTable, _mismatch, constant,
                       full_scale_inputs, ota_gm, si)
from .kit import SPEED_CORNERS, SPEED_STATES, KitError, speed_devices

ALLOWANCE_DB = 2.5
TARGET_HZ = 20e6
LEAK_HZ = 2e6
PEAKING_LIMIT_DB = 1.0
LOW_RATIO = 40
# the settling row: within this share of the final product, this long after the power-down release
SETTLING_BAND = 0.01
SETTLING_LIMIT_S = 2e-6
# the search for the least bleed that meets the settling row, as the mirror diode's current in A
RELEASE_SEARCH = (1e-9, 1e-3)
FREQUENCIES = np.logspace(4, 9.5, 441)


@dataclass
class Node:
    """One node of a path, with its conductance and capacitance at its operating point"""
    name: str
    conductance: float
    capacitance: float
    sources: list

    @property
    def pole(self):
        return self.conductance / (2 * math.pi * self.capacitance)

    def response(self, frequency):
        return 1 / (1 + 1j * np.asarray(frequency) / self.pole)


class Devices:
    """Small-signal parameters of the speed devices at one corner and state, from the kit table"""

    def __init__(self, kit, corner, state):
        self.kit, self.corner, self.state = kit, corner, state

    def __call__(self, device, quantity):
        return self.kit.get(self.corner, f"speed.{device}.{self.state}.{quantity}").value

    def drain(self, device):
        """capacitance a drain adds to its node: junction and gate overlap"""
        return self(device, "cjd") + self(device, "cgov")

    def pair_input(self, device):
        """gate of a differential pair driven on one side: the source follows half way"""
        return self(device, "cgg") - self(device, "cgs") / 2


def first_crossing(frequency, gain, level):
    """First frequency where gain falls below level, interpolated in log f and log gain"""
    below = np.flatnonzero(gain < level)
    if not below.size:
        raise AnalysisError(f"the predicted gain stays above {level:.3g} up to {frequency[-1]:.3g} Hz")
    index = below[0]
    if index == 0:
        raise AnalysisError("the predicted gain starts below the level")
    low, high = np.log(gain[index - 1]), np.log(gain[index])
    fraction = (low - np.log(level)) / (low - high)
    span = np.log(frequency[index - 1]), np.log(frequency[index])
    return float(np.exp(span[0] + fraction * (span[1] - span[0])))


def loop_figures(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain T (positive for negative feedback)"""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise AnalysisError(f"the loop gain {magnitude[0]:.3g} is not above 1 at {frequency[0]:.3g} Hz")
    unity = first_crossing(frequency, magnitude, 1.0)
    phase = np.unwrap(np.angle(gain))
    at_unity = np.interp(np.log(unity), np.log(frequency), phase)
    return unity, 180 + math.degrees(at_unity)


def mirror_node(devices, title, diode, *drains):
    """a diode and its equal copy, with the drains that load the diode's node"""
    return Node(title, devices(diode, "gm"), 2 * devices(diode, "cgg") + sum(devices.drain(name) for name in drains),
                [f"gm of {diode}", f"{diode} and its copy, drains of {', '.join(drains)}"])


def follower_node(devices):
    """a gate follower on the triode gate, its well on its own source"""
    d = devices
    return Node("follower output (GP, GN)", d("XFP", "gm") + d("XFP", "gds") + d("XMG5", "gds"),
                d("MP", "cgg") + d.drain("XMG5") + d("XFP", "css"),
                ["gm + gds of XFP and gds of its current source XMG5",
                 "triode gate cgg, the source's drain and the follower's own source, its well on it"])


def battery_node(devices, title):
    """the class-AB gates driven by the battery's source follower"""
    d = devices
    return Node(title, d("XPF1", "gm"),
                d("XPB2", "css") + d("XPB3", "css") + d("XPF1", "css") + d.drain("XPF2")
                + d("XPO1", "cgg") + d("XPO2", "cgg") + d("XPB2", "cgg") + d("XPB3", "cgg"),
                ["gm of the battery's source follower", "battery diodes and the class-AB gates"])


# the drawing: class-AB followers regulated by amplifiers, P copied into N and N into Z
class Regulated:
    """Nodes, paths and loops of the CDTA as first drawn, at one corner and state"""

    LOOPS = {"P": "P's regulation loop", "N": "N's servo loop", "Z": "the Z-to-XN loop"}

    def __init__(self, kit, intent, corner, state):
        self.kit, self.intent, self.corner, self.state = kit, intent, corner, state
        self.devices = Devices(kit, corner, state)
        self.load = intent.number("load", "F").value
        reference = speed_section(intent).get("n_reference", "P")
        if reference not in ("P", "VREF"):
            raise AnalysisError(f"{intent.path}: speed.n_reference {reference!r} is not P or VREF")
        self.servo_on_p = reference == "P"
        self.nodes = self.build()

    def build(self):
        d = self.devices
        nodes = {}

        # gate followers on the triode gates
        nodes["follower"] = follower_node(d)

        # input nodes: the class-AB devices' gm, the pair's source, the amplifier and servo gates
        for side, output, amplifier in (("P", "XPO", ("XEA1", "XES1")), ("N", "XNO", ("XES1",))):
            conductance = d(f"{output}1", "gm") + d(f"{output}2", "gm")
            pair = "MP" if side == "P" else "MN"
            capacitance = (d(f"{output}1", "css") + d(f"{output}2", "css") + d(pair, "css")
                           + sum(d.pair_input(name) for name in amplifier))
            nodes[side] = Node(f"input {side}, open loop", conductance, capacitance,
                               [f"gm of {output}1 and {output}2 (bulk on source)",
                                f"css of {output}1, {output}2 and {pair}, amplifier gates "
                                + ", ".join(amplifier)])

        # class-AB gate drive: the amplifier's own mirror, its output, the source follower
        for side, amplifier in (("P", "XEA"), ("N", "XES")):
            nodes[f"mirror_{side}amp"] = mirror_node(d, f"{side} amplifier mirror", "XEA4", f"{amplifier}1")
            nodes[f"output_{side}amp"] = Node(
                f"{side} amplifier output", d(f"{amplifier}1", "gds") + d("XEA4", "gds"),
                d("XKA", "cgg") + d("XPF1", "cgg") + d.drain(f"{amplifier}1") + d.drain("XEA4"),
                ["gds of the input and load", "XKA (or XKB) and the follower's gate"])
        nodes["battery"] = battery_node(d, "battery (MP, MN)")

        # mirrors of the class-AB halves, P's into N and N's into Z
        for side in ("P", "N"):
            nodes[f"source_{side}"] = mirror_node(d, f"{side} sourcing mirror (DN{side})", f"X{side}D1",
                                                  f"X{side}O1", f"X{side}D1")
            nodes[f"sink_{side}"] = mirror_node(d, f"{side} sinking mirror (DP{side})", f"X{side}D2",
                                                f"X{side}O2", f"X{side}K1")

        # Z with the OTA to XN closing the loop, and the OTA's own mirror
        nodes["ota_mirror"] = mirror_node(d, "OTA mirror (LN)", "XON3", "XON2")
        nodes["Z"] = Node(
            "Z with the load", d("XON2", "gm"),
            self.load + 2 * d.pair_input("XON2") + d.drain("XON2") + d.drain("XON3")
            + d.drain("XND1") + d.drain("XNK1"),
            ["gm of one OTA input device (XN tied to Z)",
             "the load, both OTAs' gates on Z, the drains on Z"])
        return nodes

    # pieces of the transfer
    def amplifier_gain(self, side, frequency):
        d, nodes = self.devices, self.nodes
        amplifier = "XEA1" if side == "P" else "XES1"
        output = nodes[f"output_{side}amp"]
        mirror = (1 + nodes[f"mirror_{side}amp"].response(frequency)) / 2
        stage = d(amplifier, "gm") * mirror / (output.conductance + 2j * math.pi * frequency * output.capacitance)
        return stage * nodes["battery"].response(frequency)

    def source_conductance(self, side):
        pair = "MP" if side == "P" else "MN"
        return sum(self.devices(pair, name) for name in ("gm", "gmb", "gds"))

    def input_admittance(self, side, frequency):
        return self.nodes[side].conductance * (1 + self.amplifier_gain(side, frequency))

    def node_admittance(self, side, frequency):
        return self.source_conductance(side) + 2j * math.pi * frequency * self.nodes[side].capacitance

    def loop_gain(self, name, frequency):
        if name == "Z":
            z = self.nodes["Z"]
            drive = self.ota_drive(frequency, broken=True)
            rest = self.devices("XON2", "gds") + self.devices("XON3", "gds")
            return drive / (rest + 2j * math.pi * frequency * z.capacitance)
        node = self.nodes[name]
        return (self.amplifier_gain(name, frequency) * node.conductance
                / (node.conductance + self.node_admittance(name, frequency)))

    def split(self, side, frequency):
        """share of a follower's current that its two mirrors pass on"""
        d = self.devices
        n, p = d(f"X{side}O1", "gm"), d(f"X{side}O2", "gm")
        return (n * self.nodes[f"source_{side}"].response(frequency)
                + p * self.nodes[f"sink_{side}"].response(frequency)) / (n + p)

    def output(self, current_p, current_n, frequency):
        """VO for short-circuit currents into P and N from the pair"""
        d = self.devices
        y_p = self.input_admittance("P", frequency)
        v_p = current_p / (y_p + self.node_admittance("P", frequency))
        follower_p = y_p * v_p

        # N's servo compares N with P, so it drives N's gates with P as well
        servo = self.amplifier_gain("N", frequency) * self.nodes["N"].conductance * self.servo_on_p
        y_n = self.input_admittance("N", frequency)
        injected = current_n - follower_p * self.split("P", frequency)
        v_n = (injected + servo * v_p) / (y_n + self.node_admittance("N", frequency))
        follower_n = y_n * v_n - servo * v_p
        into_z = -follower_n * self.split("N", frequency)

        return into_z * self.z_response(frequency)

    def ota_drive(self, frequency, broken=False):
        """current out of XN per volt on Z

        With the loop broken between XN and Z, the input device's gate-to-drain transcapacitance
        feeds the gate forward as a right-half-plane zero; closed, it is part of Z's own charge.
        """
        d = self.devices
        drive = d("XON2", "gm") * (1 + self.nodes["ota_mirror"].response(frequency)) / 2
        if broken:
            drive = drive * (1 - 2j * math.pi * np.asarray(frequency) * abs(d("XON2", "cdg")) / d("XON2", "gm"))
        return drive

    def z_response(self, frequency):
        """VO per unit current into Z, the OTA to XN closing the loop"""
        drive = self.ota_drive(frequency)
        return 1 / (drive + 2j * math.pi * frequency * self.nodes["Z"].capacitance)

    def open_input(self, side, frequency):
        """impedance at P or N with the class-AB gates held, the pair's source beside it"""
        return 1 / (self.nodes[side].conductance + self.node_admittance(side, frequency))

    def path(self, frequency):
        """VO of the state's own input, v1 in state v1 and the differential v2 in state v2"""
        d = self.devices
        if self.state == "v1":
            return self.output(d("MP", "gds"), d("MN", "gds"), frequency)
        gate = self.nodes["follower"].response(frequency) / 2
        return self.output(d("MP", "gm") * gate, -d("MN", "gm") * gate, frequency)

    def common_mode(self, frequency):
        """share of a current fed alike into P and N that reaches Z, against the difference"""
        difference = self.output(1.0, 0.0, 0.0)
        return self.output(1.0, 1.0, frequency) / difference

    def step(self):
        """input share of the pair's current at low frequency and above every loop

        In state v1 the path carries the difference of the two devices' drain conductances, and
        the difference of g / (1 + g / Y) passes the share squared.
        """
        power = 2 if self.state == "v1" else 1
        figures = {}
        for side in ("P", "N"):
            g_s = self.source_conductance(side)
            low = self.input_admittance(side, 0.0).real
            high = self.nodes[side].conductance
            share = (high / (high + g_s)) / (low / (low + g_s))
            figures[side] = (low / g_s, high / g_s, 20 * power * math.log10(share))
        return figures


# the redrawn CDTA: each input copied straight into Z, P through a flip stage and N through a
# cascode that matches its delay, both inputs held by a common-mode loop and a difference servo
class Direct(Regulated):
    """Nodes, paths and loops of the redrawn CDTA, at one corner and state"""

    LOOPS = {"C": "the common-mode loop", "D": "the difference servo", "Z": "the Z-to-XN loop"}

    def build(self):
        d = self.devices
        nodes = {}
        nodes["follower"] = follower_node(d)
        for side, output, pair in (("P", "XPO", "MP"), ("N", "XNO", "MN")):
            nodes[side] = Node(
                f"input {side}, open loop", d(f"{output}1", "gm") + d(f"{output}2", "gm"),
                d(f"{output}1", "css") + d(f"{output}2", "css") + d(pair, "css")
                + d.pair_input("XCA1") + d.pair_input("XES1"),
                [f"gm of {output}1 and {output}2 (bulk on source)",
                 f"css of {output}1, {output}2 and {pair}, the common-mode and servo inputs"])
        for loop, amplifier, load, capacitor in (("C", "XCA1", "XCA4", "XKC"), ("D", "XES1", "XES4", "XKD")):
            nodes[f"mirror_{loop}amp"] = mirror_node(d, f"{loop} amplifier mirror", load, amplifier)
            nodes[f"output_{loop}amp"] = Node(
                f"{loop} amplifier output", d(amplifier, "gds") + d(load, "gds"),
                d(capacitor, "cgg") + d.drain(amplifier) + d.drain(load) + 2 * d("XPF1", "cgg"),
                ["gds of the input and load", f"{capacitor} and the two battery followers' gates"])
        nodes["battery"] = battery_node(d, "battery (MP, MN)")
        for side in ("P", "N"):
            nodes[f"source_{side}"] = mirror_node(d, f"{side} sourcing mirror", f"X{side}D1", f"X{side}O1", f"X{side}D1")
            nodes[f"sink_{side}"] = mirror_node(d, f"{side} sinking mirror", f"X{side}D2", f"X{side}O2", f"X{side}D2")

        # P's flip stages and N's matching cascodes, one on each half's copy
        nodes["flip_source"] = mirror_node(d, "P's flip of its sourcing copy", "XQ1", "XQ1", "XPD1")
        nodes["flip_sink"] = mirror_node(d, "P's flip of its sinking copy", "XQ2", "XQ2", "XPD2")
        nodes["match_source"] = Node(
            "N's cascode on its sourcing copy", d("XM1", "gm") + d("XM1", "gmb"),
            d("XM1", "css") + d("XM1", "cjs") + d.drain("XND1") + d("XKM1", "cgg"),
            ["gm + gmb of the PMOS cascode XM1", "its source, the copy's drain and the matching gate XKM1"])
        nodes["match_sink"] = Node(
            "N's cascode on its sinking copy", d("XM2", "gm") + d("XM2", "gmb"),
            d("XM2", "css") + d("XM2", "cjs") + d.drain("XND2") + d("XKM2", "cgg"),
            ["gm + gmb of the NMOS cascode XM2", "its source, the copy's drain and the matching gate XKM2"])

        nodes["ota_mirror"] = mirror_node(d, "OTA mirror (LN)", "XON3", "XON2")
        nodes["Z"] = Node(
            "Z with the load", d("XON2", "gm"),
            self.load + 2 * d.pair_input("XON2") + d.drain("XON2") + d.drain("XON3")
            + d.drain("XQ1") + d.drain("XQ2") + d.drain("XM1") + d.drain("XM2"),
            ["gm of one OTA input device (XN tied to Z)", "the load, both OTAs' gates on Z, the drains on Z"])
        return nodes

    def amplifier_gain(self, loop, frequency):
        amplifier = {"C": "XCA1", "D": "XES1"}[loop]
        output = self.nodes[f"output_{loop}amp"]
        mirror = (1 + self.nodes[f"mirror_{loop}amp"].response(frequency)) / 2
        stage = self.devices(amplifier, "gm") * mirror / (
            output.conductance + 2j * math.pi * frequency * output.capacitance)
        return stage * self.nodes["battery"].response(frequency)

    def input_admittance(self, side, frequency):
        # a current into one input alone: half common mode, half difference
        common, difference = self.amplifier_gain("C", frequency), self.amplifier_gain("D", frequency)
        return self.nodes[side].conductance * (1 + (common + difference) / 2)

    def loop_gain(self, name, frequency):
        if name == "Z":
            return Regulated.loop_gain(self, "Z", frequency)
        node = self.nodes["P"]
        return (self.amplifier_gain(name, frequency) * node.conductance
                / (node.conductance + self.node_admittance("P", frequency)))

    def split(self, side, frequency):
        d = self.devices
        n, p = d(f"X{side}O1", "gm"), d(f"X{side}O2", "gm")
        later = ("flip", "match")[side == "N"]
        return (n * self.nodes[f"source_{side}"].response(frequency) * self.nodes[f"{later}_source"].response(frequency)
                + p * self.nodes[f"sink_{side}"].response(frequency) * self.nodes[f"{later}_sink"].response(frequency)
                ) / (n + p)

    def output(self, current_p, current_n, frequency):
        frequency = np.asarray(frequency, dtype=float)
        common = self.amplifier_gain("C", frequency)
        difference = self.amplifier_gain("D", frequency)
        g_p, g_n = self.nodes["P"].conductance, self.nodes["N"].conductance
        y_p, y_n = self.node_admittance("P", frequency), self.node_admittance("N", frequency)

        # solve the two input nodes, each follower driven by both loops
        a = y_p + g_p * (1 + (common + difference) / 2)
        b = g_p * (common - difference) / 2
        c = g_n * (common - difference) / 2
        e = y_n + g_n * (1 + (common + difference) / 2)
        determinant = a * e - b * c
        v_p = (current_p * e - b * current_n) / determinant
        v_n = (a * current_n - c * current_p) / determinant
        follower_p = current_p - y_p * v_p
        follower_n = current_n - y_n * v_n
        into_z = follower_p * self.split("P", frequency) - follower_n * self.split("N", frequency)
        return into_z * self.z_response(frequency)

TOPOLOGIES = {"regulated": Regulated, "direct": Direct}


def speed_section(intent):
    section = intent.data.get("speed")
    if not isinstance(section, dict):
        raise AnalysisError(f"{intent.path}: speed is missing")
    return section


def model(kit, intent, corner, state):
    topology = speed_section(intent).get("topology")
    if topology not in TOPOLOGIES:
        raise AnalysisError(f"{intent.path}: speed.topology {topology!r} is not one of {', '.join(TOPOLOGIES)}")
    return TOPOLOGIES[topology](kit, intent, corner, state)


def path_figures(circuit):
    """-3 dB frequency and peaking of the state's path"""
    response = np.abs(circuit.path(FREQUENCIES))
    reference = response[0]
    if not reference > 0:
        raise AnalysisError(f"{circuit.corner}: the {circuit.state} path has no gain at {FREQUENCIES[0]:.3g} Hz")
    bandwidth = first_crossing(FREQUENCIES, response, reference / math.sqrt(2))
    peaking = 20 * math.log10(max(response.max() / reference, 1.0))
    return bandwidth, peaking


def supply_predicted(kit, intent, corner):
    """Current from VDD of the branches that speed.supply lists, and the pair's signal, uA"""
    section = speed_section(intent)
    index = SPEED_CORNERS.index(corner)
    currents = section.get("currents", {})
    total, sources = 0.0, []
    for number, branch in enumerate(section["supply"]):
        where = f"{intent.path}: speed.supply[{number}]"
        if not isinstance(branch, dict) or {"name", "current", "count"} - branch.keys():
            raise AnalysisError(f"{where} needs name, current and count")
        if branch["current"] not in currents:
            raise AnalysisError(f"{where}: {branch['current']!r} is not in speed.currents")
        value = si(currents[branch["current"]][index], where) * float(branch["count"])
        total += value
        sources.append(f"{branch['name']}: {branch['count']} x {branch['current']} = {value * 1e6:.4g} uA")
    draws = float(section.get("signal_draws", 0))
    peak = kit.get(corner, "triode_peak_current").value
    total += draws * peak
    sources.append(f"the pair's signal: {draws:g} x its peak current {peak * 1e6:.4g} uA")
    return Figure(corner, "supply_predicted", total * 1e6, "uA", sources, f"{SUPPLY_LIMIT_UA:g}")


def speed_budget(kit, intent, corner):
    """Every node, path and loop of the speed budget at one corner"""
    figures = []
    if "supply" in speed_section(intent):
        figures.append(supply_predicted(kit, intent, corner))
    for state in SPEED_STATES:
        circuit = model(kit, intent, corner, state)
        where = "v1 = 0, v2 = +200 mV" if state == "v1" else "v1 = +200 mV, v2 = 0"
        for key, node in circuit.nodes.items():
            figures.append(Figure(corner, f"pole_{state}_{key}", node.pole / 1e6, "MHz", [
                f"{node.name} at {where}: g {node.conductance * 1e6:.4g} uS over "
                f"C {node.capacitance * 1e15:.4g} fF",
                *node.sources]))
        bandwidth, peaking = path_figures(circuit)
        figures.append(Figure(corner, f"bandwidth_{state}_predicted", bandwidth / 1e6, "MHz", [
            f"-3 dB of VO from {state} at {where}, every node, the input shares and the loops"],
            f"{TARGET_HZ / 1e6:g}"))
        figures.append(Figure(corner, f"peaking_{state}_predicted", peaking, "dB", [
            "largest gain over the gain at 10 kHz"], f"{PEAKING_LIMIT_DB:g}"))
        for side, (low, high, step) in circuit.step().items():
            figures.append(Figure(corner, f"input_step_{state}_{side}", step, "dB", [
                f"R_s / R_in {low:.4g} below the loop's crossover, {high:.4g} above it"]))
        for loop, title in circuit.LOOPS.items():
            unity, margin = loop_figures(FREQUENCIES, circuit.loop_gain(loop, FREQUENCIES))
            figures.append(Figure(corner, f"loop_{state}_{loop}_unity", unity / 1e6, "MHz", [
                f"unity gain of {title} at {where}"]))
            figures.append(Figure(corner, f"loop_{state}_{loop}_margin", margin, "deg", [
                f"phase margin of {title} at {where}"]))
        if state == "v1":
            leak = abs(circuit.common_mode(LEAK_HZ))
            figures.append(Figure(corner, "common_mode_leak_predicted", 100 * leak, "%", [
                f"a current fed alike into P and N through the pair, share reaching Z at "
                f"{LEAK_HZ / 1e6:g} MHz against the difference"], "8"))
    return figures


# release after power-down: P's sourcing mirror gate falls from its clamp on the least current and the bleed
def release_time(bias, capacitance, vsg, start, gm_over_id, current, band):
    """Time from the release until the mirror's copy is within band of its final current, in s

    The bias comes up first, and the clamp pulls the gate at once to start below VDD. The gate
    then falls on to VDD - V_SG on the whole final current, and closes the last gap with the time
    constant C / gm, until the current it still lacks is the band.
    """
    if current <= band:
        raise AnalysisError(f"the mirror's current {current * 1e9:.4g} nA is not above the band {band * 1e9:.4g} nA")
    if not 0 <= start < vsg:
        raise AnalysisError(f"the clamp leaves the gate {start:.4g} V below VDD, outside 0 to V_SG {vsg:.4g} V")
    walk = capacitance * (vsg - start) / current
    tail = capacitance / (gm_over_id * current) * math.log(current / band)
    return bias + walk + tail, walk, tail


def least_release_current(bias, capacitance, vsg, start, gm_over_id, band, limit=SETTLING_LIMIT_S):
    """Least mirror current whose release time is the limit, V_SG, the start and gm/I_D held, in A"""
    low, high = max(RELEASE_SEARCH[0], math.e * band), RELEASE_SEARCH[1]
    if release_time(bias, capacitance, vsg, start, gm_over_id, high, band)[0] > limit:
        raise AnalysisError(f"no current up to {high * 1e3:g} mA releases within {limit * 1e6:g} us")
    if release_time(bias, capacitance, vsg, start, gm_over_id, low, band)[0] <= limit:
        return low
    # the time falls as the current rises above e times the band
    while high / low > 1 + 1e-6:
        middle = math.sqrt(low * high)
        if release_time(bias, capacitance, vsg, start, gm_over_id, middle, band)[0] > limit:
            low = middle
        else:
            high = middle
    return high


def speed_inputs(intent, corner, names):
    """The speed section's currents at a corner and its devices by name, as titmouse.kit reads them"""
    try:
        table, items = speed_devices(intent.data)
    except KitError as error:
        raise AnalysisError(f"{intent.path}: {error}") from None
    for name in names:
        if name not in table:
            raise AnalysisError(f"{intent.path}: speed.currents.{name} is missing")
    index = SPEED_CORNERS.index(corner)
    return ({name: values[index] for name, values in table.items()},
            {item.name: item.device for item in items})


def bleed_offset(kit, intent, corner, bleed, full_scale_current):
    """3-sigma offset, % FS, that the bleeds add at the offset point (v1 = +200 mV, v2 = 0)

    Each bleed adds its current to a sourcing and a sinking mirror, so each mirror's copy error
    grows from epsilon I_0 to epsilon (I_0 + I_bleed); the variance it adds is the difference.
    """
    devices = Devices(kit, corner, "v2")
    without = {"XPD1": "least", "XPD2": "sinking", "XND1": "quiescent", "XND2": "quiescent"}
    currents, drawn = speed_inputs(intent, corner, without.values())
    added, sources = 0.0, []
    for name, base in without.items():
        transistor = drawn[name]
        w, l = transistor.w, transistor.l
        sigma_vt, sigma_beta, _, _ = _mismatch(kit, "pmos" if transistor.model == "sg13_hv_pmos" else "nmos", w, l)
        current = devices(name, "ids")
        epsilon = math.hypot(devices(name, "gm") / current * sigma_vt, sigma_beta)
        before = currents[base]
        after = before + bleed
        added += epsilon ** 2 * (after ** 2 - before ** 2)
        sources.append(f"{name} {w * 1e6:.4g}u/{l * 1e6:.4g}u: sigma(dI/I) {epsilon * 100:.3g} % from "
                       f"{before * 1e6:.4g} to {after * 1e6:.4g} uA")
    value = 300 * math.sqrt(added) / full_scale_current
    return Figure(corner, "release_bleed_offset_3sigma", value, "% FS", [
        "3 sqrt(added variance) over the full-scale current at Z, both stages with P's bleed", *sources])


def release_budget(kit, intent, corner):
    """P's sourcing mirror after the power-down release at the settle bench's point, against the settling row"""
    currents, _ = speed_inputs(intent, corner, ("bleed", "least"))
    bleed, least = currents["bleed"], currents["least"]
    devices = Devices(kit, corner, "v2")
    capacitance = 2 * devices("XPD1", "cgg")
    vsg = devices("XPD1", "vgs")
    # the clamp XCP1 follows FBP up by its own V_SG at the walk's current
    start = max(devices("XMF3", "vgs") - devices("XCP1", "vgs"), 0.0)
    current = devices("XPD1", "ids")
    gm_over_id = devices("XPD1", "gm") / current
    bias = intent.number(f"measured.bias_release.{corner}", "s").value
    v1, v2 = full_scale_inputs(intent)
    full_scale_current = constant(kit, intent, corner).value * v1 * v2 * ota_gm(kit, intent, corner).value
    band = SETTLING_BAND * full_scale_current
    total, walk, tail = release_time(bias, capacitance, vsg, start, gm_over_id, current, band)
    needed = least_release_current(bias, capacitance, vsg, start, gm_over_id, band)
    mirror = (f"XPD1 and its copy: C {capacitance * 1e12:.4g} pF, V_SG {vsg:.4g} V, "
              f"{current * 1e6:.4g} uA (least {least * 1e6:.4g} uA and bleed {bleed * 1e6:.4g} uA), "
              f"gm/I_D {gm_over_id:.3g} 1/V")
    return [
        Figure(corner, "release_walk_us", walk * 1e6, "us", [
            "C (V_SG - V_start) / I: the gate falls from its clamp on the least current and the bleed", mirror,
            f"V_start {start:.4g} V: V_SG of XMF3 at FBP's current less XCP1's at the walk's"]),
        Figure(corner, "release_tail_us", tail * 1e6, "us", [
            f"C / gm ln(I / I_band), I_band {band * 1e9:.4g} nA: {SETTLING_BAND:.0%} of the full-scale current at Z, "
            f"{full_scale_current * 1e6:.4g} uA"]),
        Figure(corner, "release_total_us", total * 1e6, "us", [
            f"the bias block's measured release {bias * 1e6:.4g} us, the walk and the tail"],
            f"{SETTLING_LIMIT_S * 1e6:g}"),
        Figure(corner, "release_bleed_least_ua", max(needed - least, 0.0) * 1e6, "uA", [
            f"the least bleed whose total is {SETTLING_LIMIT_S * 1e6:g} us, with C, V_SG, V_start and gm/I_D held; "
            f"drawn {bleed * 1e6:.4g} uA"]),
        bleed_offset(kit, intent, corner, bleed, full_scale_current),
    ]


# SR-1: the least ff_cold supply for an ss_hot bandwidth
def supply_bound(kit, intent, bandwidth=TARGET_HZ, trimmed=False, floors=False, allowance_db=ALLOWANCE_DB):
    """Lower bound of the ff_cold supply, uA, at the full scale where it is least

    Z alone takes the whole allowance and every other node is ideal, so only the OTA's gm into
    the load and its own gates, the pair's signal current and the bias and follower branches
    count. gm tracks K_N, so it is worked out at ss_hot and scaled to ff_cold. The OTA's input
    area is the least that holds its offset term: the drawing's share of the offset budget
    without trim, 20 % of full scale at 3 sigma with it (SR-4). With floors, the class-AB input
    stages also idle at the current that holds R_s / R_in above the loops at ff_cold, at the
    drawing's gm/I_D at rest, and the four stacks of the drawing (P, its copies, N, its copies)
    each carry it; that ratio is chosen with the full scale for the least supply.
    """
    from .analysis import constant, full_scale_inputs, offset_budget

    v1, v2 = full_scale_inputs(intent)
    load = intent.number("load", "F").value
    ratio = kit.get("ff_cold", "kn_ratio").value / kit.get("ss_hot", "kn_ratio").value
    gm_over_id = kit.get("ff_cold", "ota_gm").value / kit.get("ff_cold", "ota_current").value

    # the drawing's OTA: gate capacitance on Z per unit area, and its offset at that area
    devices = Devices(kit, "ss_hot", "v1")
    w, l = intent.aspect("speed.devices.XON2")
    area = w * l
    gate_per_area = devices.pair_input("XON2") / area
    drawn_scale = constant(kit, intent, "tt").value * v1 * v2
    term = next(figure.value for figure in offset_budget(kit, intent, "tt") if figure.name == "offset_ota_3sigma")
    spread = term / 100 * drawn_scale * math.sqrt(area)
    share = 0.20 if trimmed else term / 100

    # the pair's peak current over K_N W/L, V^2, and the branches no redrawing removes
    kn = kit.get("ff_cold", "triode_kn").value
    tw, tl = intent.aspect("triode")
    square = kit.get("ff_cold", "triode_peak_current").value / (kn * tw / tl)
    copies = intent.number("signal_copies").value
    fixed = 2 * kit.get("ff_cold", "follower_current").value
    fixed += sum(current * (kit.get("ff_cold", "kn_ratio").value if tracks == "kn" else 1)
                 for _, current, tracks, block in intent.branches() if block == "bias")

    # the pair's source conductance over K_N W/L, and the input devices' gm/I_D at rest
    ff = Devices(kit, "ff_cold", "v2")
    conductance = sum(ff("MP", name) for name in ("gm", "gmb", "gds")) / (kn * tw / tl)
    rest = Devices(kit, "ff_cold", "v1")
    input_gm_over_id = (rest("XPO1", "gm") + rest("XPO2", "gm")) / rest("XPO1", "ids")

    # The input step (the share at P and at N, both on P's path) and Z share the allowance; the
    # floor holds R_s / R_in at the chosen ratio above the loops.
    best = None
    ratios = np.linspace(2, 40, 153) if floors else [math.inf]
    for input_ratio in ratios:
        step = max(0.0, 40 * math.log10((1 + 1 / input_ratio) / (1 + 1 / LOW_RATIO)))
        if step >= allowance_db:
            continue
        pole = bandwidth / math.sqrt(10 ** ((allowance_db - step) / 10) - 1)
        for scale in np.logspace(math.log10(5e-3), math.log10(0.5), 401):
            gates = 2 * gate_per_area * (spread / (share * scale)) ** 2
            gm_ff = 2 * math.pi * pole * (load + gates) * ratio
            total = 4 * gm_ff / gm_over_id + 2 * copies * scale * gm_ff * square / (v1 * v2) + fixed
            floor = 0.0
            if floors:
                floor = input_ratio * conductance * scale * gm_ff / (v1 * v2) / input_gm_over_id
            total += 4 * floor
            if best is None or total < best[0]:
                best = (total, scale, gm_ff, gates, floor, pole, input_ratio, step)
    total, scale, gm_ff, gates, floor, pole, input_ratio, step = best
    name = f"supply_bound_{'trimmed' if trimmed else 'untrimmed'}{'_floors' if floors else ''}"
    return Figure("ff_cold", name, total * 1e6, "uA", [
        f"for {bandwidth / 1e6:g} MHz at ss_hot: Z pole {pole / 1e6:.4g} MHz into the load and "
        f"{gates * 1e15:.4g} fF of OTA gates, gm {gm_ff * 1e6:.4g} uS at ff_cold (x{ratio:.3g} on ss_hot)",
        f"least at a full scale of {scale * 1e3:.4g} mV: two OTAs at gm/I_D {gm_over_id:.3g} 1/V, "
        f"{copies:g} copies of both devices' peak current, {fixed * 1e6:.4g} uA of bias and followers",
        f"OTA offset held to {share * 100:.3g} % FS at 3 sigma"
        + (" untrimmed (SR-4)" if trimmed else ", the drawing's term")]
        + ([f"four stacks at a floor of {floor * 1e6:.4g} uA (input gm/I_D {input_gm_over_id:.3g} 1/V at rest), "
            f"R_s / R_in {input_ratio:.3g} above the loops, a step of {step:.3g} dB"] if floors else []),
        f"{SUPPLY_LIMIT_UA:g}")


def reach(kit, intent, trimmed=True, floors=True):
    """Highest ss_hot bandwidth whose bound stays within the supply row, Hz"""
    low, high = 1e5, 1e9
    if supply_bound(kit, intent, low, trimmed, floors).value > SUPPLY_LIMIT_UA:
        raise AnalysisError(f"the supply bound exceeds {SUPPLY_LIMIT_UA:g} uA even at {low / 1e6:g} MHz")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if supply_bound(kit, intent, middle, trimmed, floors).value > SUPPLY_LIMIT_UA:
            high = middle
        else:
            low = middle
    return low


def supply_bounds(kit, intent, bandwidth=TARGET_HZ):
    """The SR-1 bound without and with trim, each without and with the input stages' floors"""
    figures = [supply_bound(kit, intent, bandwidth, trimmed, floors)
               for floors in (False, True) for trimmed in (False, True)]
    for trimmed in (False, True):
        best = reach(kit, intent, trimmed)
        figures.append(Figure("ss_hot", f"bandwidth_reach_{'trimmed' if trimmed else 'untrimmed'}", best / 1e6,
                              "MHz", [f"highest ss_hot bandwidth whose bound with the floors stays within "
                                      f"{SUPPLY_LIMIT_UA:g} uA at ff_cold" + (", with trim" if trimmed else "")],
                              f"{TARGET_HZ / 1e6:g}"))
    return figures


def page(sizes, table):
    """The figures of one design: speed budget, constant and untrimmed offset at each corner"""
    from .analysis import HAND_CORNER, constant, offset_budget

    kit, intent = KitTable(table), Intent(sizes)
    hand = constant(kit, intent, HAND_CORNER)
    figures = []
    for corner in SPEC_CORNERS:
        k = constant(kit, intent, corner)
        figures.append(Figure(corner, "constant_error", 100 * (k.value / hand.value - 1), "%",
                              [f"k {k.value:.4g} 1/V against this design's hand value {hand.value:.4g} 1/V"],
                              "+-25"))
        figures.extend(offset_budget(kit, intent, corner))
        figures.extend(speed_budget(kit, intent, corner))
    return figures


def main(argv=None):
    import argparse
    import sys

    from .analysis import SIZES, TABLE

    parser = argparse.ArgumentParser(prog="python -m titmouse.speed",
                                     description="Speed budget of one design from its kit table")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        figures = page(args.sizes, args.table)
    except AnalysisError as error:
        print(f"speed: {error}", file=sys.stderr)
        return 1
    print(f"Speed budget from {args.table} and {args.sizes}")
    for figure in figures:
        print(figure.line())
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main())
