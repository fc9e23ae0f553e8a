"""Hand analysis of the multiplier"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .kit import CORNERS as KIT_CORNERS, KitError, entry, load_yaml, quantity, read_table

SIZES = Path("design/fqam.yaml")
MEMRISTOR = Path("design/memristor.yaml")
TABLE = Path("design/kit_parameters.csv")

CORNERS = tuple(corner.name for corner in KIT_CORNERS)
HAND_CORNER = "tt"
OFFSET_LIMIT_PCT = 5.0
SUPPLY_LIMIT_UA = 400.0
NONLINEAR_LIMIT_PCT = 2.0


class AnalysisError(Exception):
    pass


def si(value, where):
    try:
        return quantity(value, where)
    except KitError as error:
        raise AnalysisError(str(error)) from None


@dataclass
class Parameter:
    value: float
    unit: str
    source: str

    def text(self, scale=1.0, unit=None, digits=4):
        return f"{self.value * scale:.{digits}g} {unit or self.unit} [{self.source}]"


@dataclass
class Figure:
    corner: str
    name: str
    value: float
    unit: str
    sources: list = field(default_factory=list)
    limit: str = ""

    def line(self):
        limit = f"  (limit {self.limit})" if self.limit else ""
        head = f"{self.corner:<12} {self.name:<28} {self.value:>10.4g} {self.unit:<6}{limit}"
        return head + "".join(f"\n{'':<14}{source}" for source in self.sources)


# kit table
class KitTable:
    def __init__(self, path):
        self.path = Path(path)
        try:
            self.rows = read_table(self.path)
        except KitError as error:
            raise AnalysisError(str(error)) from None
        first = self.path.read_text().splitlines()[0]
        if "generated" not in first.lower():
            raise AnalysisError(f"{self.path}: the first line does not say that the table is generated")
        if not self.rows:
            raise AnalysisError(f"{self.path}: holds no rows")

    def get(self, corner, name):
        row = self.rows.get((corner, name))
        if row is None:
            raise AnalysisError(f"{self.path}: no row {name} at corner {corner}")
        where = ", ".join(part for part in (row.device, row.bias) if part)
        source = f"{name} {row.source}" + (f", {where}" if where else "")
        return Parameter(row.value, row.unit, source)

    def corners(self):
        present = {corner for corner, _ in self.rows}
        return [corner for corner in CORNERS if corner in present]


# intended sizes
def _load_yaml(path):
    try:
        return load_yaml(path)
    except KitError as error:
        raise AnalysisError(str(error)) from None


def _take(data, dotted, path):
    try:
        return entry(data, *dotted.split("."))
    except KitError as error:
        raise AnalysisError(f"{path}: {error}") from None


class Intent:
    def __init__(self, path):
        self.path = Path(path)
        self.data = _load_yaml(self.path)

    def number(self, dotted, unit=""):
        value = si(_take(self.data, dotted, self.path), f"{self.path}: {dotted}")
        return Parameter(value, unit, f"{dotted} of {self.path.name}")

    def aspect(self, dotted):
        w = si(_take(self.data, f"{dotted}.w", self.path), f"{self.path}: {dotted}.w")
        l = si(_take(self.data, f"{dotted}.l", self.path), f"{self.path}: {dotted}.l")
        if w <= 0 or l <= 0:
            raise AnalysisError(f"{self.path}: {dotted} has a size that is not positive")
        return w, l

    def branches(self):
        branches = _take(self.data, "supply", self.path)
        if not isinstance(branches, list) or not branches:
            raise AnalysisError(f"{self.path}: supply is not a list of branches")
        result = []
        for index, branch in enumerate(branches):
            where = f"{self.path}: supply[{index}]"
            if not isinstance(branch, dict) or {"name", "current", "tracks"} - branch.keys():
                raise AnalysisError(f"{where} needs name, current and tracks")
            if branch["tracks"] not in ("kn", "none"):
                raise AnalysisError(f"{where}: tracks is {branch['tracks']!r}, not kn or none")
            result.append((str(branch["name"]), si(branch["current"], where), branch["tracks"]))
        return result


# single figures
def ota_gm(kit, intent, corner):
    """gm of eq. (3) with the OTA device's own saturation parameter and slope factor"""
    ksat = kit.get(corner, "ota_ksat")
    slope = kit.get(corner, "ota_n")
    current = kit.get(corner, "ota_current")
    w, l = intent.aspect("ota.input")
    bias = 2 * current.value
    value = math.sqrt(ksat.value * (w / l) * bias / slope.value)
    sources = [
        f"eq. (3) with the slope factor: gm = sqrt(ksat W/L Ib / n)",
        f"ksat {ksat.text()}",
        f"n {slope.text()}",
        f"W/L {w / l:.4g} [ota.input of {intent.path.name}]",
        f"Ib {bias * 1e6:.4g} uA = 2 x {current.text(1e6, 'uA')}",
    ]
    return Figure(corner, "gm", value, "S", sources)


def triode_kn_overstatement(kit, intent, corner, gm):
    """eq. (3) read with the triode K_N, against the saturation figure"""
    kn = kit.get(corner, "triode_kn")
    w, l = intent.aspect("ota.input")
    bias = 2 * kit.get(corner, "ota_current").value
    value = math.sqrt(kn.value * (w / l) * bias) / gm.value
    return Figure(corner, "gm_triode_kn_over_gm", value, "", [
        f"sqrt(K_N W/L Ib) / gm with the triode K_N {kn.text()}"])


def follower_loss(kit, intent, corner):
    """share of the product current left after the followers' input resistance"""
    conductance = kit.get(corner, "triode_gsource")
    resistance = intent.number("cdu.input_resistance", "ohm")

    # The source rises by I R_in, which lowers both V_DS and V_GS, so the product term
    # loses the divider twice.
    value = 1.0 / (1.0 + conductance.value * resistance.value) ** 2
    sources = [
        f"(R_s / (R_s + R_in))^2 with R_s = 1 / {conductance.text()}",
        f"R_in {resistance.text()}",
    ]
    return Figure(corner, "follower_loss", value, "", sources)


def constant(kit, intent, corner):
    """multiplication constant of eqs. (7)-(8), VO / (v1 v2)"""
    kn = kit.get(corner, "triode_kn")
    w, l = intent.aspect("triode")
    gm = ota_gm(kit, intent, corner)
    loss = follower_loss(kit, intent, corner)
    value = kn.value * (w / l) * loss.value / gm.value
    sources = [
        "eq. (7): k = K_N (W/L) loss / gm",
        f"K_N {kn.text()}",
        f"W/L {w / l:.4g} [triode of {intent.path.name}]",
        f"loss {loss.value:.4g}, gm {gm.value * 1e6:.4g} uS (figures above)",
    ]
    return Figure(corner, "constant", value, "1/V", sources)


def hand_constant(sizes=SIZES, table=TABLE):
    """hand value of k at tt, 27 C, 3.3 V, in 1/V"""
    return constant(KitTable(table), Intent(sizes), HAND_CORNER).value


def full_scale_inputs(intent):
    v1 = intent.number("inputs.v1", "V").value
    v2 = intent.number("inputs.v2", "V").value
    if v1 <= 0 or v2 <= 0:
        raise AnalysisError(f"{intent.path}: input full scale is not positive")
    return v1, v2


def _mismatch(kit, kind, w, l):
    """sigma of Vt difference (V) and beta difference (fraction) of two devices"""
    area_um2 = w * l * 1e12
    avt = kit.get("all", f"avt_{kind}")
    abeta = kit.get("all", f"abeta_{kind}")
    sigma_vt = math.sqrt(2) * avt.value * 1e-3 / math.sqrt(area_um2)
    sigma_beta = math.sqrt(2) * abeta.value * 1e-2 / math.sqrt(area_um2)
    return sigma_vt, sigma_beta, avt, abeta


def offset_coefficients(kit, intent, corner):
    """output error at v1 = +full scale, v2 = 0, in % of full scale per unit of each cause"""
    v1, v2 = full_scale_inputs(intent)
    kn = kit.get(corner, "triode_kn")
    w, l = intent.aspect("triode")
    beta = kn.value * w / l
    gate = kit.get(corner, "follower_vsg")
    vt = kit.get(corner, "triode_vt0")
    source = kit.get(corner, "triode_gsource")
    overdrive = gate.value - vt.value

    # Eq. (30) drops the V_DS^2 / 2 term of eq. (4); at v1 = full scale it is not small.
    return {
        "gate": 100 * v1 / (v1 * v2) * 1e-3,
        "beta": 100 * (overdrive - v1 / 2) * v1 / (v1 * v2),
        "source": 100 * source.value / (beta * v1 * v2) * 1e-3,
        "overdrive": overdrive,
        "sources": [gate, vt, source, kn],
    }


def copy_mismatch(kit, intent, corner):
    """sigma of the current ratio of one CDU copy mirror at the pair's peak current"""
    w, l = intent.aspect("cdu.copy")
    sigma_vt, sigma_beta, _, _ = _mismatch(kit, "nmos", w, l)
    gm_over_id = kit.get(corner, "copy_gm_over_id")
    return math.hypot(gm_over_id.value * sigma_vt, sigma_beta), gm_over_id


def offset_budget(kit, intent, corner):
    """3-sigma offset terms of eqs. (26)-(31) and the further terms, % of full scale"""
    v1, v2 = full_scale_inputs(intent)
    coefficients = offset_coefficients(kit, intent, corner)
    k = constant(kit, intent, corner).value
    full_scale = k * v1 * v2
    figures = []

    def term(name, sigma_pct, sources):
        figures.append(Figure(corner, f"offset_{name}_3sigma", 3 * sigma_pct, "% FS", sources))
        return sigma_pct

    # pair threshold, eq. (26)
    w, l = intent.aspect("triode")
    sigma_vt, sigma_beta, avt, abeta = _mismatch(kit, "nmos", w, l)
    terms = [term("pair_vt", coefficients["gate"] * sigma_vt * 1e3, [
        f"eq. (26): {coefficients['gate']:.3g} % FS per mV x sigma(dVt) {sigma_vt * 1e3:.3g} mV",
        f"A_vt {avt.text()}, triode {w * 1e6:.4g}u/{l * 1e6:.4g}u"])]

    # pair W/L, eq. (30)
    terms.append(term("pair_beta", coefficients["beta"] * sigma_beta, [
        f"eq. (30) with eq. (4)'s V_DS^2 term: (V_G - V_t - v1/2) "
        f"{coefficients['overdrive'] - v1 / 2:.3g} V x v1 / (v1 v2) x sigma(dbeta/beta) "
        f"{sigma_beta * 100:.3g} %",
        f"A_beta {abeta.text()}"]))

    # gate followers
    fw, fl = intent.aspect("follower")
    sigma_vt_p, sigma_beta_p, avt_p, abeta_p = _mismatch(kit, "pmos", fw, fl)
    vsg = kit.get(corner, "follower_vsg")
    vt_p = kit.get(corner, "follower_vt")
    overdrive_p = vsg.value - vt_p.value
    sigma_follower = math.hypot(sigma_vt_p, overdrive_p / 2 * sigma_beta_p)
    terms.append(term("followers", coefficients["gate"] * sigma_follower * 1e3, [
        f"{coefficients['gate']:.3g} % FS per mV x sigma(dV_SG) {sigma_follower * 1e3:.3g} mV "
        f"(threshold and beta at overdrive {overdrive_p:.3g} V)",
        f"A_vt {avt_p.text()}, A_beta {abeta_p.text()}",
        f"V_SG {vsg.text()}, V_t {vt_p.text()}"]))

    # V_P - V_N, one servo input pair
    sw, sl = intent.aspect("cdu.servo")
    sigma_servo, _, avt_s, _ = _mismatch(kit, "nmos", sw, sl)
    terms.append(term("vp_vn", coefficients["source"] * sigma_servo * 1e3, [
        f"{coefficients['source']:.3g} % FS per mV of V_P - V_N x sigma {sigma_servo * 1e3:.3g} mV "
        f"(servo pair {sw * 1e6:.4g}u/{sl * 1e6:.4g}u, threshold only)",
        f"A_vt {avt_s.text()}"]))

    # OTA input offset
    ow, ol = intent.aspect("ota.input")
    lw, ll = intent.aspect("ota.load")
    sigma_in, sigma_in_beta, _, _ = _mismatch(kit, "nmos", ow, ol)
    sigma_load, sigma_load_beta, _, _ = _mismatch(kit, "pmos", lw, ll)
    gm_in = kit.get(corner, "ota_gm")
    current = kit.get(corner, "ota_current")
    load_gm_over_id = kit.get(corner, "ota_load_gm_over_id")
    in_gm_over_id = gm_in.value / current.value
    ratio = load_gm_over_id.value / in_gm_over_id
    sigma_vos = math.sqrt(sigma_in ** 2 + (ratio * sigma_load) ** 2
                          + (sigma_in_beta / in_gm_over_id) ** 2
                          + (sigma_load_beta / in_gm_over_id) ** 2)
    terms.append(term("ota", 100 * sigma_vos / full_scale, [
        f"sigma(V_os) {sigma_vos * 1e3:.3g} mV over full scale {full_scale * 1e3:.4g} mV",
        f"input {ow * 1e6:.4g}u/{ol * 1e6:.4g}u, load {lw * 1e6:.4g}u/{ll * 1e6:.4g}u, "
        f"gm_load / gm_in {ratio:.3g}",
        f"gm {gm_in.text()}, I_D {current.text()}, load gm/I_D {load_gm_over_id.text()}"]))

    # CDU copies of the common-mode current
    cw, cl = intent.aspect("cdu.copy")
    epsilon, copy_gm_over_id = copy_mismatch(kit, intent, corner)
    overdrive = coefficients["overdrive"]
    common = overdrive * v1 - v1 ** 2 / 2
    per_epsilon = 100 * math.sqrt(2) * common / (v1 * v2)
    terms.append(term("cdu_copies", per_epsilon * epsilon, [
        f"two copies (P and N), each {per_epsilon / 100:.3g} x sigma(dI/I) {epsilon * 100:.3g} %",
        f"common-mode current K_N W/L ((V_G - V_t) v1 - v1^2 / 2), eq. (4)",
        f"copy {cw * 1e6:.4g}u/{cl * 1e6:.4g}u, gm/I_D {copy_gm_over_id.text()}"]))

    total = 3 * math.sqrt(sum(sigma ** 2 for sigma in terms))
    figures.append(Figure(corner, "offset_total_3sigma", total, "% FS",
                          ["root sum of squares of the terms above, mean not included"],
                          f"+-{OFFSET_LIMIT_PCT:g}"))
    return figures


def supply_budget(kit, intent, corner):
    """current from VDD with the pair at its peak, uA"""
    ratio = kit.get(corner, "kn_ratio")
    peak = kit.get(corner, "triode_peak_current")
    copies = intent.number("signal_copies").value
    sources = []
    total = 0.0
    for name, current, tracks in intent.branches():
        scaled = current * (ratio.value if tracks == "kn" else 1.0)
        total += scaled
        sources.append(f"{name}: {scaled * 1e6:.4g} uA ({current * 1e6:.4g} uA at tt, tracks {tracks})")
    signal = copies * 2 * peak.value
    total += signal
    sources.append(f"pair signal: {signal * 1e6:.4g} uA = {copies:g} copies x 2 devices x "
                   f"{peak.text(1e6, 'uA')}")
    sources.append(f"kn_ratio {ratio.text()}")
    return Figure(corner, "supply_active", total * 1e6, "uA", sources, f"{SUPPLY_LIMIT_UA:g}")


def bandwidth(kit, intent, corner):
    """pole on Z and VO, gm over the load and the Z capacitance"""
    gm = ota_gm(kit, intent, corner)
    load = intent.number("load", "F")
    z = intent.number("z_capacitance", "F")
    value = gm.value / (2 * math.pi * (load.value + z.value))
    return Figure(corner, "bandwidth", value / 1e6, "MHz", [
        f"gm / (2 pi (C_L + C_Z)), gm {gm.value * 1e6:.4g} uS, C_L {load.text(1e12, 'pF')}, "
        f"C_Z {z.text(1e12, 'pF')}"])


def headroom(kit, intent, corner):
    """peak gate against VDD, and the triode condition at the square's corner"""
    v1, v2 = full_scale_inputs(intent)
    vdd = kit.get(corner, "vdd")
    vsg = kit.get(corner, "follower_vsg")
    vt = kit.get(corner, "triode_vt0")
    gate = vdd.value / 2 + vsg.value + v2 / 2
    gate_margin = vdd.value - gate
    triode_margin = vsg.value - v2 / 2 - vt.value - v1
    return [
        Figure(corner, "gate_headroom", gate_margin, "V", [
            f"VDD - (VREF + V_G + v2/2), peak gate {gate:.4g} V, V_G = {vsg.text()}",
            f"VDD {vdd.text()}"]),
        Figure(corner, "triode_margin", triode_margin, "V", [
            f"V_G - v2/2 - V_t - v1, V_t {vt.text()}"]),
    ]


def pinch_frequency(kit, memristor, corner):
    """lowest frequency of a pinched loop, eq. (25)"""
    gm = kit.get(corner, "memristor_ota_gm")
    capacitor = memristor.number("capacitor", "F")
    amplitude = memristor.number("amplitude", "V")
    gate = memristor.number("vg", "V")
    value = gm.value * amplitude.value / (2 * math.pi * capacitor.value * gate.value)
    return Figure(corner, "pinch_lowest_frequency", value / 1e3, "kHz", [
        "eq. (25): f = gm V_m / (2 pi C V_G), gm of the input device at its own bias "
        "(eq. (3) does not hold in weak inversion)",
        f"gm {gm.text()}",
        f"C {capacitor.text(1e12, 'pF')}, V_m {amplitude.text()}, V_G {gate.text()}"])


def analyse(sizes=SIZES, memristor=MEMRISTOR, table=TABLE):
    """every figure at every corner of the table"""
    kit = KitTable(table)
    intent = Intent(sizes)
    memristor_intent = Intent(memristor)
    hand = constant(kit, intent, HAND_CORNER)
    corners = kit.corners()
    if HAND_CORNER not in corners:
        raise AnalysisError(f"{kit.path}: has no {HAND_CORNER} rows")
    figures = [Figure(HAND_CORNER, "hand_constant", hand.value, "1/V", hand.sources)]
    for corner in corners:
        k = constant(kit, intent, corner)
        gm = ota_gm(kit, intent, corner)
        figures.append(Figure(corner, "gm", gm.value * 1e6, "uS", gm.sources))
        figures.append(triode_kn_overstatement(kit, intent, corner, gm))
        figures.append(follower_loss(kit, intent, corner))
        figures.append(Figure(corner, "constant_error", 100 * (k.value / hand.value - 1), "%",
                              [f"k {k.value:.4g} 1/V against the hand value {hand.value:.4g} 1/V"],
                              "+-25"))
        figures.append(bandwidth(kit, intent, corner))
        figures.extend(headroom(kit, intent, corner))
        figures.extend(offset_budget(kit, intent, corner))
        figures.append(supply_budget(kit, intent, corner))
        figures.append(pinch_frequency(kit, memristor_intent, corner))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m titmouse.analysis",
                                     description="Hand analysis of the multiplier from the kit table")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--memristor", default=str(MEMRISTOR))
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        figures = analyse(args.sizes, args.memristor, args.table)
    except AnalysisError as error:
        print(f"analysis: {error}", file=sys.stderr)
        return 1
    print(f"Hand analysis from {args.table}, {args.sizes} and {args.memristor}")
    for figure in figures:
        print(figure.line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
