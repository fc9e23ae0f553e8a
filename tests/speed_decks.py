"""Small-signal decks of the speed budget's nodes and loops"""

import re
from pathlib import Path

import numpy as np

import kit_decks
from titmouse.kit import SPEED_STATES
from titmouse.speed import first_crossing

ROOT = Path(__file__).resolve().parents[1]
DRAWING = ROOT / "xschem"
BENCH = ROOT / "build" / "benches" / "fqam" / "ac.spice"
SWEEP = "ac dec 40 10k 1G"


def drawn(cell):
    """model, w and l of every transistor of a drawn cell, by instance name"""
    devices = {}
    for line in (DRAWING / f"{cell}.cir").read_text().splitlines():
        fields = line.split()
        if len(fields) > 6 and fields[0].upper().startswith("X") and fields[5].startswith("sg13_hv_"):
            sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            devices[fields[0].upper()] = (fields[5], sizes["w"], sizes["l"])
    if not devices:
        raise RuntimeError(f"{cell}.cir holds no transistor")
    return devices


class Deck:
    """One corner's deck of drawn devices on ideal supplies, bias currents and held nodes"""

    def __init__(self, corner):
        self.corner = corner
        self.head, self.vdd = kit_decks.header(corner)
        self.vref = self.vdd / 2
        self.cells = {cell: drawn(cell) for cell in ("cdta", "fqam")}
        self.lines = ["vdd vdd 0 {vdd}", "vref vref 0 {vref}"]

    def add(self, *lines):
        self.lines.extend(lines)

    def device(self, name, drain, gate, source, bulk, cell="cdta", label=None):
        model, w, l = self.cells[cell][name]
        self.add(f"x{label or name.lower()} {drain} {gate} {source} {bulk} {model} w={w} l={l} ng=1")

    def held_gate(self, name, node, current, source, bulk, cell="cdta"):
        """gate of a diode-connected copy of a drawn device at a current, held at AC ground"""
        model = self.cells[cell][name][0]
        self.device(name, node, node, source, bulk, cell, label=f"copy_{node}")
        if model == "sg13_hv_pmos":
            self.add(f"i{node} {node} 0 {current!r}")
        else:
            self.add(f"i{node} vdd {node} {current!r}")
        self.add(f"c{node} {node} 0 1")

    def cascode_gate(self, current, vsb):
        """VC that puts the copies' cascode sources vsb above VSS at a current"""
        self.add(f"vcascode cascode 0 {vsb!r}")
        self.device("XNK1", "vc", "vc", "cascode", "0", label="copy_vc")
        self.add(f"ivc vdd vc {current!r}", "cvc vc 0 1")

    def deck(self, body):
        return self.head + "\n".join(self.lines) + "\n" + kit_decks.control(body)


def complex_output(name, expression):
    """control lines that keep a complex vector as its real and imaginary parts"""
    return f"let {name}_re = real({expression})\nlet {name}_im = imag({expression})"


def read_complex(data, name):
    return data[f"{name}_re"] + 1j * data[f"{name}_im"]


def run(deck, folder, output, log=None):
    """run a deck that writes one file and give its frequency and columns"""
    data = kit_decks.run(deck, folder, [output], log)[output]
    return data["frequency"], data


# copy N's two halves into held drains
def mirrors(corner, currents, cascode_vsb):
    deck = Deck(corner)
    current = currents["quiescent"]

    # bias the class-AB gates for N at VREF
    deck.held_gate("XNO1", "gan", current, "vref", "vref")
    deck.held_gate("XNO2", "gbn", current, "vref", "vref")
    deck.cascode_gate(current, cascode_vsb)

    # feed the cascoded NMOS diode from XNO2
    deck.device("XNO2", "dpn", "gbn", "vref", "vref")
    deck.device("XNK1", "dpn", "vc", "dnq", "0")
    deck.device("XND2", "dnq", "dpn", "0", "0")
    deck.device("XNC2", "zq", "dpn", "0", "0")
    deck.device("XNK2", "zsink", "vc", "zq", "0")
    deck.add("vsink zsink 0 {vref}", "isink 0 dpn dc 0 ac 1")

    # draw from the PMOS diode through XNO1
    deck.device("XNO1", "dnn", "gan", "vref", "vref")
    deck.device("XND1", "dnn", "dnn", "vdd", "vdd")
    deck.device("XNC1", "zsource", "dnn", "vdd", "vdd")
    deck.add("vsource zsource 0 {vref}", "isource dnn 0 dc 0 ac 1")

    # the bleed from the sourcing diode into the sinking one, its gate on PDB at VDD
    deck.device("XBN", "dnn", "vdd", "dpn", "0")

    body = "\n".join(["op", SWEEP, complex_output("sink", "i(vsink)"),
                      complex_output("source", "i(vsource)"),
                      "wrdata mirrors.txt sink_re sink_im source_re source_im"])
    return deck.deck(body)


# drive the triode gate from its follower
def follower(corner, current, state):
    deck = Deck(corner)
    v1, v2 = SPEED_STATES[state]
    deck.held_gate("XMG5", "fp", current, "vdd", "vdd", cell="fqam")
    deck.device("XMG5", "gp", "fp", "vdd", "vdd", cell="fqam")
    deck.device("XFP", "0", "v2p", "gp", "gp", cell="fqam")
    deck.device("XMP", "d", "gp", "vref", "d", cell="fqam")
    deck.add(f"vd d 0 {{vref + {v1!r}}}", f"vin v2p 0 dc {{vref + {v2 / 2!r}}} ac 1")
    body = "\n".join(["op", SWEEP, complex_output("gate", "v(gp)"), "wrdata follower.txt gate_re gate_im"])
    return deck.deck(body)


# load P with the class-AB gates held
def input_node(corner, currents, gate_drive, cascode_vsb, state="v1"):
    deck = Deck(corner)
    v1, v2 = SPEED_STATES[state]
    current = currents["quiescent"]

    # bias the class-AB gates for P at VREF
    deck.held_gate("XPO1", "gap", current, "vref", "vref")
    deck.held_gate("XPO2", "gbp", current, "vref", "vref")
    deck.held_gate("XEA5", "fbn", 2 * currents["amplifier"], "0", "0")
    deck.cascode_gate(current, cascode_vsb)

    # place the class-AB devices on their diodes
    deck.device("XPO1", "dnp", "gap", "p", "p")
    deck.device("XPO2", "dpp", "gbp", "p", "p")
    deck.device("XPD1", "dnp", "dnp", "vdd", "vdd")
    deck.device("XPK1", "dpp", "vc", "dpq", "0")
    deck.device("XPD2", "dpq", "dpp", "0", "0")
    deck.device("XBP", "dnp", "vdd", "dpp", "0")

    # hang the pair's device on an ideal V1
    deck.device("XMP", "v1", "gmp", "p", "v1", cell="fqam")
    deck.add(f"vv1 v1 0 {{vref + {v1!r}}}", f"vgmp gmp 0 {{vref + {gate_drive + v2 / 2!r}}}")

    # Hold each amplifier output at its diode's voltage through an inductor and ground it for AC,
    # so that both loops stay open.
    deck.device("XEA1", "oa", "p", "ta", "0")
    deck.device("XEA2", "da", "vref", "ta", "0")
    deck.device("XEA3", "da", "da", "vdd", "vdd")
    deck.device("XEA4", "oa", "da", "vdd", "vdd")
    deck.device("XEA5", "ta", "fbn", "0", "0")
    deck.device("XES1", "ob", "n", "tb", "0")
    deck.device("XES2", "db", "p", "tb", "0")
    deck.device("XES3", "db", "db", "vdd", "vdd")
    deck.device("XES4", "ob", "db", "vdd", "vdd")
    deck.device("XES5", "tb", "fbn", "0", "0")
    deck.add("loa oa da 1k", "coa oa 0 1", "lob ob db 1k", "cob ob 0 1", "vn n 0 {vref}")

    # drive P with an AC current
    deck.add("iin 0 p dc 0 ac 1")
    body = "\n".join(["op", SWEEP, complex_output("impedance", "v(p)"),
                      "wrdata input.txt impedance_re impedance_im"])
    return deck.deck(body)


# hold Z by the OTA to XN, with the load, the other OTA's gate and the copies' drains
def z_node(corner, currents, load, cascode_vsb, injection=None):
    deck = Deck(corner)
    quiescent = currents["mirror_quiescent"]

    # bias the OTA tails and the copies, each mirror at its half's current and the bleed
    deck.held_gate("XMB2", "ibn", 2 * currents["ota"], "0", "0")
    deck.held_gate("XND1", "dnn", quiescent, "vdd", "vdd")
    deck.cascode_gate(quiescent, cascode_vsb)
    deck.device("XNK1", "dpn", "vc", "dnq", "0", label="copy_xnk1")
    deck.device("XND2", "dnq", "dpn", "0", "0", label="copy_xnd2")
    deck.add(f"idpn vdd dpn {quiescent!r}", "cdpn dpn 0 1")

    # join the OTA to XN onto Z through the loop's probe
    deck.device("XMB2", "tn", "ibn", "0", "0")
    deck.device("XON1", "ln", "vref", "tn", "0")
    deck.device("XON2", "xn", "z", "tn", "0")
    deck.device("XON3", "ln", "ln", "vdd", "vdd")
    deck.device("XON4", "xn", "ln", "vdd", "vdd")

    # hold the OTA to XP at its IO pin
    deck.device("XMB3", "tp", "ibn", "0", "0")
    deck.device("XOP1", "lp", "z", "tp", "0")
    deck.device("XOP2", "xp", "vref", "tp", "0")
    deck.device("XOP3", "lp", "lp", "vdd", "vdd")
    deck.device("XOP4", "xp", "lp", "vdd", "vdd")
    deck.add("vxp xp 0 {vref}")

    # add the copies' drains and the load
    deck.device("XNC1", "z", "dnn", "vdd", "vdd")
    deck.device("XNK2", "z", "vc", "zq", "0")
    deck.device("XNC2", "zq", "dpn", "0", "0")
    deck.add(f"cload z 0 {load!r}")

    if injection is None:
        deck.add("vprobe z xn 0", "iin 0 z dc 0 ac 1")
        body = [complex_output("impedance", "v(z)"), "wrdata z.txt impedance_re impedance_im"]
    else:
        deck.add(*probe_lines("vprobe", "z", "xn", "iprobe", injection))
        body = loop_outputs("v(xn)", "v(z)", "i(vprobe)", injection)
    return deck.deck("\n".join(["op", SWEEP, *body]))


# inject at a zero-volt probe from the driving node to the driven one (Middlebrook)
def probe_lines(probe, driven, driving, source, injection):
    if injection not in ("voltage", "current"):
        raise ValueError(f"no injection {injection!r}")
    voltage, current = (1, 0) if injection == "voltage" else (0, 1)
    return [f"{probe} {driven} {driving} dc 0 ac {voltage}", f"{source} 0 {driven} dc 0 ac {current}"]


def loop_outputs(driving, driven, probe_current, injection):
    if injection == "voltage":
        return [complex_output("returned", f"-{driving} / {driven}"),
                f"wrdata {injection}.txt returned_re returned_im"]
    return [complex_output("returned", f"{probe_current} / (1 - {probe_current})"),
            f"wrdata {injection}.txt returned_re returned_im"]


def middlebrook(voltage, current):
    """loop gain from the two injections' return ratios, positive for negative feedback"""
    return (voltage * current - 1) / (voltage + current + 2)


def loop_gain(deck_for, folder, log=None):
    """run both injections of a loop and give its frequency and loop gain"""
    ratios = {}
    for injection in ("voltage", "current"):
        frequency, data = run(deck_for(injection), Path(folder) / injection, f"{injection}.txt", log)
        ratios[injection] = read_complex(data, "returned")
    return frequency, middlebrook(ratios["voltage"], ratios["current"])


# break P's loop in the whole multiplier between OA and XPF1's gate
def multiplier_loop(corner, injection, bench=BENCH):
    if not bench.exists():
        raise RuntimeError(f"{bench} is missing, run make benches first")
    text = bench.read_text()
    text = text.split(".control", 1)[0] + text.split(".endc", 1)[1]
    text = re.sub(r"^\.end[ \t]*$", "", text, flags=re.MULTILINE)
    text = re.sub(r"^(VSIG1 V1 VREF dc 0) ac 1$", r"\1 ac 0", text, flags=re.MULTILINE)

    # move XPF1's gate onto the probe's driven side
    follower = re.compile(r"^XPF1 VDD OA MP MP (.*)$", re.MULTILINE)
    if len(follower.findall(text)) != 1 or "VSIG1 V1 VREF dc 0 ac 0" not in text:
        raise RuntimeError(f"{bench}: XPF1 or VSIG1 is not drawn as the loop deck expects")
    probe = "\n".join(probe_lines("VPROBE", "OAG", "OA", "IPROBE", injection))
    text = follower.sub(lambda match: f"XPF1 VDD OAG MP MP {match.group(1)}\n{probe}", text)

    head, _ = kit_decks.header(corner)
    body = loop_outputs("v(xdut.xcd.oa)", "v(xdut.xcd.oag)", "i(v.xdut.xcd.vprobe)", injection)
    return head + text + kit_decks.control("\n".join(["op", "print v(xdut.p) v(vo)", SWEEP, *body]))


def printed(log, vector):
    """every value that a deck's print gave a vector"""
    pattern = re.compile(rf"^{re.escape(vector)}\s*=\s*(\S+)", re.MULTILINE)
    return [float(value) for text in log for value in pattern.findall(text)]


def bandwidth(frequency, magnitude):
    """-3 dB frequency against the first point"""
    return first_crossing(np.asarray(frequency), np.asarray(magnitude), magnitude[0] / np.sqrt(2))


# close a known loop, an ideal transconductor into a resistor driving an RC load
def known_loop(injection, transconductance, source_resistance, load_resistance, load_capacitance):
    lines = ["* known loop", f"gdrive xn 0 z 0 {transconductance!r}", f"rsource xn 0 {source_resistance!r}",
             f"rload z 0 {load_resistance!r}", f"cload z 0 {load_capacitance!r}",
             *probe_lines("vprobe", "z", "xn", "iprobe", injection)]
    body = loop_outputs("v(xn)", "v(z)", "i(vprobe)", injection)
    return "\n".join(lines) + "\n" + kit_decks.control("\n".join(["op", SWEEP, *body]))
