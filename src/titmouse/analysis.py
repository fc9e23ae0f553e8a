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
SPEC_CORNERS = ("tt", "ss_hot", "ff_cold")
BLOCKS = ("bias", "fqam", "cdta")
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
            if not isinstance(branch, dict) or {"name", "current", "tracks", "block"} - branch.keys():
                raise AnalysisError(f"{where} needs name, current, tracks and block")
            if branch["tracks"] not in ("kn", "none"):
                raise AnalysisError(f"{where}: tracks is {branch['tracks']!r}, not kn or none")
            if branch["block"] not in BLOCKS:
                raise AnalysisError(f"{where}: block is {branch['block']!r}, not {', '.join(BLOCKS)}")
            result.append((str(branch["name"]), si(branch["current"], where), branch["tracks"],
                           branch["block"]))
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


def _loss(kit, corner, resistance, name):
    conductance = kit.get(corner, "triode_gsource")

    # The source rises by I R_in, which lowers both V_DS and V_GS, so the product term
    # loses the divider twice.
    value = 1.0 / (1.0 + conductance.value * resistance.value) ** 2
    sources = [
        f"(R_s / (R_s + R_in))^2 with R_s = 1 / {conductance.text()}",
        f"R_in {resistance.text()}",
    ]
    return Figure(corner, name, value, "", sources)


def follower_loss(kit, intent, corner):
    """share of the product current left after the followers' input resistance"""
    return _loss(kit, corner, intent.number("cdu.input_resistance", "ohm"), "follower_loss")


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


def hand_ratio(sizes=SIZES, table=TABLE):
    """hand value of gm / (K_N W/L) at tt, in V"""
    kit = KitTable(table)
    intent = Intent(sizes)
    kn = kit.get(HAND_CORNER, "triode_kn")
    w, l = intent.aspect("triode")
    return ota_gm(kit, intent, HAND_CORNER).value / (kn.value * w / l)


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
    # Read at v1 = +full scale, where a well on V1 sits above the sources and lowers the threshold.
    source = kit.get(corner, "triode_gsource_offset")
    vt = kit.get(corner, "triode_vt_offset")
    overdrive = gate.value - vt.value
    common = overdrive * v1 - v1 ** 2 / 2

    # Eq. (30) drops the V_DS^2 / 2 term of eq. (4); at v1 = full scale it is not small.
    return {
        "gate": 100 * v1 / (v1 * v2) * 1e-3,
        "beta": 100 * (overdrive - v1 / 2) * v1 / (v1 * v2),
        "source": 100 * source.value / (beta * v1 * v2) * 1e-3,
        "copy": 100 * math.sqrt(2) * common / (v1 * v2),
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

    # the followers' PMOS current copies; a current error moves V_SG by dI / gm of the follower
    copy_w, copy_l = intent.aspect("follower.source")
    sigma_vt_s, sigma_beta_s, _, _ = _mismatch(kit, "pmos", copy_w, copy_l)
    source_gm_over_id = kit.get(corner, "follower_source_gm_over_id")
    follower_gm_over_id = kit.get(corner, "follower_gm_over_id")
    sigma_current = math.hypot(source_gm_over_id.value * sigma_vt_s, sigma_beta_s)
    sigma_shift = sigma_current / follower_gm_over_id.value
    terms.append(term("follower_sources", coefficients["gate"] * sigma_shift * 1e3, [
        f"{coefficients['gate']:.3g} % FS per mV x sigma(dI/I) {sigma_current * 100:.3g} % / follower gm/I_D "
        f"{follower_gm_over_id.value:.3g} 1/V = {sigma_shift * 1e3:.3g} mV",
        f"copies {copy_w * 1e6:.4g}u/{copy_l * 1e6:.4g}u, gm/I_D {source_gm_over_id.text()}",
        f"follower gm/I_D {follower_gm_over_id.text()}"]))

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
    per_epsilon = coefficients["copy"]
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
    for name, current, tracks, _ in intent.branches():
        scaled = current * (ratio.value if tracks == "kn" else 1.0)
        total += scaled
        sources.append(f"{name}: {scaled * 1e6:.4g} uA ({current * 1e6:.4g} uA at tt, tracks {tracks})")
    signal = copies * 2 * peak.value
    total += signal
    sources.append(f"pair signal: {signal * 1e6:.4g} uA = {copies:g} copies x 2 devices x "
                   f"{peak.text(1e6, 'uA')}")
    sources.append(f"kn_ratio {ratio.text()}")
    return Figure(corner, "supply_active", total * 1e6, "uA", sources, f"{SUPPLY_LIMIT_UA:g}")


def _scaled_branches(intent, ratio):
    """supply branches with their current at a corner, A"""
    return [(name, current * (ratio.value if tracks == "kn" else 1.0), current, tracks, block)
            for name, current, tracks, block in intent.branches()]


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
    """peak gate against VDD and the followers' copies, and VG against the pair's floor"""
    _, v2 = full_scale_inputs(intent)
    vdd = kit.get(corner, "vdd")
    vsg = kit.get(corner, "follower_vsg")
    vdsat = kit.get(corner, "follower_source_vdsat")
    droop = kit.get(corner, "follower_source_droop")
    gm_over_id = kit.get(corner, "follower_gm_over_id")
    floor = kit.get(corner, "triode_vg_floor")
    residual = kit.get(corner, "triode_residual")
    gate = vdd.value / 2 + vsg.value + v2 / 2
    gate_margin = vdd.value - gate
    return [
        Figure(corner, "gate_headroom", gate_margin, "V", [
            f"VDD - (VREF + V_G + v2/2), peak gate {gate:.4g} V, V_G = {vsg.text()}",
            f"VDD {vdd.text()}"]),
        Figure(corner, "source_headroom", gate_margin - vdsat.value, "V", [
            f"gate headroom less the copy's saturation voltage {vdsat.text()}"], ">= 0"),
        Figure(corner, "gate_droop", 1e3 * droop.value / gm_over_id.value, "mV", [
            f"the copy's current lost over the gate swing {droop.text(100, '%')} over the follower's "
            f"gm/I_D {gm_over_id.text()}"]),
        Figure(corner, "gate_floor_margin", vsg.value - floor.value, "V", [
            f"V_G less the lowest V_G at which the pair alone stays within its share, {floor.text()}",
            f"the pair's residual at V_G {residual.text()}"], ">= 0"),
    ]


def follower_widths(kit, intent):
    """follower widths that keep V_G inside the window at every corner, from the square law"""
    w, _ = intent.aspect("follower")
    _, v2 = full_scale_inputs(intent)
    narrowest, widest = 0.0, math.inf
    sources = []
    for corner in kit.corners():
        vsg = kit.get(corner, "follower_vsg").value
        vt = kit.get(corner, "follower_vt").value
        ceiling = kit.get(corner, "vdd").value / 2 - v2 / 2 - kit.get(corner, "follower_source_vdsat").value
        floor = kit.get(corner, "triode_vg_floor").value
        overdrive = vsg - vt
        if overdrive <= 0 or ceiling <= vt or floor <= vt:
            raise AnalysisError(f"{corner}: V_G {vsg:.4g} V, floor {floor:.4g} V and ceiling {ceiling:.4g} V "
                                f"leave no overdrive over V_t {vt:.4g} V")

        # V_G = V_t + overdrive sqrt(W / W'), at the same current
        low = w * (overdrive / (ceiling - vt)) ** 2
        high = w * (overdrive / (floor - vt)) ** 2
        narrowest, widest = max(narrowest, low), min(widest, high)
        sources.append(f"{corner}: V_G {vsg:.4g} V in {floor:.4g} to {ceiling:.4g} V, "
                       f"width {low * 1e6:.3g}u to {high * 1e6:.3g}u")
    sources.append(f"drawn {w * 1e6:.3g}u; V_G - V_t scaled as 1 / sqrt(W) at the corner's current")
    return [Figure("all", "follower_width_least", narrowest * 1e6, "um", sources),
            Figure("all", "follower_width_most", widest * 1e6, "um",
                   [f"the drawn {w * 1e6:.3g}u lies {'inside' if narrowest <= w <= widest else 'outside'}"])]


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


# budgets of the blocks
def block_budgets(kit, intent):
    """limits of the bias block's and the CDTA's own rows, at tt"""
    corner = HAND_CORNER
    v1, v2 = full_scale_inputs(intent)
    hand = constant(kit, intent, corner)
    full_scale = hand.value * v1 * v2
    coefficients = offset_coefficients(kit, intent, corner)
    terms = {figure.name: figure for figure in offset_budget(kit, intent, corner)}
    figures = []

    # offset terms in the blocks' own units
    vp_vn = terms["offset_vp_vn_3sigma"]
    figures.append(Figure(corner, "budget_vp_vn_3sigma_mv", vp_vn.value / coefficients["source"], "mV", [
        f"offset term {vp_vn.value:.4g} % FS over {coefficients['source']:.4g} % FS per mV of V_P - V_N"]))
    ota = terms["offset_ota_3sigma"]
    figures.append(Figure(corner, "budget_ota_offset_3sigma_mv", ota.value * full_scale * 1e3 / 100, "mV", [
        f"offset term {ota.value:.4g} % FS of the full scale {full_scale * 1e3:.4g} mV"]))
    epsilon, _ = copy_mismatch(kit, intent, corner)
    figures.append(Figure(corner, "budget_copy_3sigma_pct", 3 * math.sqrt(2) * epsilon * 100, "%", [
        f"3 x sqrt(2) x sigma(dI/I) {epsilon * 100:.3g} % of one copy, for the copies to P and N"]))

    # OTA gm and input range
    frequency = intent.number("bandwidth", "Hz")
    load = intent.number("load", "F")
    z = intent.number("z_capacitance", "F")
    gm = 2 * math.pi * frequency.value * (load.value + z.value)
    figures.append(Figure(corner, "budget_ota_gm_us", gm * 1e6, "uS", [
        f"2 pi f (C_L + C_Z), f {frequency.text(1e-6, 'MHz')}",
        f"C_L {load.text(1e12, 'pF')}, C_Z {z.text(1e12, 'pF')}"]))
    figures.append(Figure(corner, "budget_linear_range_mv", full_scale * 1e3, "mV", [
        f"output full scale k v1 v2 with the hand value k {hand.value:.4g} 1/V, "
        f"v1 {v1 * 1e3:g} mV, v2 {v2 * 1e3:g} mV"]))

    # supply shares at the highest K_N of the specification corners
    highest, ratio = max(((name, kit.get(name, "kn_ratio")) for name in SPEC_CORNERS),
                         key=lambda item: item[1].value)
    others = []
    bias = []
    for name, scaled, current, tracks, block in _scaled_branches(intent, ratio):
        line = f"{name} ({block}): {scaled * 1e6:.4g} uA ({current * 1e6:.4g} uA at tt, tracks {tracks})"
        if block != "cdta":
            others.append((scaled, line))
        if block == "bias":
            bias.append((scaled, line))
    scaling = f"kn_ratio {ratio.text()}, the highest of {', '.join(SPEC_CORNERS)}"
    cdta = SUPPLY_LIMIT_UA - sum(scaled for scaled, _ in others) * 1e6
    figures.append(Figure(corner, "budget_cdta_supply_ua", cdta, "uA",
                          [f"{SUPPLY_LIMIT_UA:g} uA less the branches of the other blocks at {highest}"]
                          + [line for _, line in others] + [scaling]))
    figures.append(Figure(corner, "budget_bias_supply_ua", sum(scaled for scaled, _ in bias) * 1e6, "uA",
                          [f"the bias branches at {highest}"] + [line for _, line in bias] + [scaling]))
    return figures


# figures from the blocks' measurements
def measured_offset(kit, intent, corner):
    """offset total with the measured terms of the bias block and the CDTA"""
    v1, v2 = full_scale_inputs(intent)
    coefficients = offset_coefficients(kit, intent, corner)
    full_scale = constant(kit, intent, corner).value * v1 * v2
    estimated = {figure.name: figure for figure in offset_budget(kit, intent, corner)}
    vp_vn = intent.number("measured.vp_vn_3sigma_mv", "mV")
    ota = intent.number("measured.ota_offset_3sigma_mv", "mV")
    copy = intent.number("measured.copy_3sigma_pct", "%")

    kept = [estimated[f"offset_{name}_3sigma"].value for name in ("pair_vt", "pair_beta", "followers")]
    measured = [coefficients["source"] * vp_vn.value,
                100 * ota.value * 1e-3 / full_scale,
                coefficients["copy"] * copy.value / 100 / math.sqrt(2)]
    total = math.sqrt(sum(term ** 2 for term in kept + measured))
    return Figure(corner, "offset_total_measured_3sigma", total, "% FS", [
        "root sum of squares of the pair's threshold and W/L terms and the gate followers' term "
        "above, and of the measured terms below",
        f"V_P - V_N {measured[0]:.3g} % FS = {coefficients['source']:.3g} % FS per mV x {vp_vn.text()}",
        f"OTA {measured[1]:.3g} % FS = {ota.text()} over the full scale {full_scale * 1e3:.4g} mV",
        f"CDU copies {measured[2]:.3g} % FS = {coefficients['copy'] / 100:.3g} x {copy.text()} / sqrt(2), "
        "both copies in the measured figure",
        "the measured terms are mean +- 3 sigma, so this total is an upper estimate"],
        f"+-{OFFSET_LIMIT_PCT:g}")


def measured_follower_loss(kit, intent, corner):
    """follower loss with the CDTA's measured input resistance"""
    resistance = intent.number(f"measured.input_resistance.{corner}", "ohm")
    return _loss(kit, corner, resistance, "follower_loss_measured")


def measured_constant_error(kit, intent, corner, hand):
    """error of k with the measured input resistance and OTA gm, against the hand value"""
    kn = kit.get(corner, "triode_kn")
    w, l = intent.aspect("triode")
    loss = measured_follower_loss(kit, intent, corner)
    gm = intent.number(f"measured.ota_gm.{corner}", "S")
    value = kn.value * (w / l) * loss.value / gm.value
    return Figure(corner, "constant_error_measured", 100 * (value / hand.value - 1), "%", [
        f"eq. (7) with the measured loss {loss.value:.4g} and gm {gm.text(1e6, 'uS')}",
        f"k {value:.4g} 1/V against the hand value {hand.value:.4g} 1/V"], "+-25")


def measured_supply(kit, intent, corner):
    """current from VDD with the measured CDTA and bias blocks, uA"""
    ratio = kit.get(corner, "kn_ratio")
    peak = intent.number(f"measured.cdta_peak.{corner}", "A")
    quiescent = intent.number(f"measured.cdta_quiescent.{corner}", "A")
    bias = intent.number(f"measured.bias_block.{corner}", "A")
    branches = [(name, scaled, current, tracks)
                 for name, scaled, current, tracks, block in _scaled_branches(intent, ratio)
                 if block == "fqam"]
    total = peak.value + bias.value + sum(scaled for _, scaled, _, _ in branches)
    sources = [
        f"CDTA {peak.text(1e6, 'uA')} with the pair's largest current sourced at both inputs, "
        f"{quiescent.text(1e6, 'uA')} without",
        f"one bias block {bias.text(1e6, 'uA')}"]
    sources += [f"{name}: {scaled * 1e6:.4g} uA ({current * 1e6:.4g} uA at tt, tracks {tracks})"
                for name, scaled, current, tracks in branches]
    sources.append(f"kn_ratio {ratio.text()}")
    return Figure(corner, "supply_measured", total * 1e6, "uA", sources, f"{SUPPLY_LIMIT_UA:g}")


def measured_figures(kit, intent, corner, hand):
    """each measured figure with the name of the estimated figure it follows"""
    return [("follower_loss", measured_follower_loss(kit, intent, corner)),
            ("constant_error", measured_constant_error(kit, intent, corner, hand)),
            ("offset_total_3sigma", measured_offset(kit, intent, corner)),
            ("supply_active", measured_supply(kit, intent, corner))]


def analyse(sizes=SIZES, memristor=MEMRISTOR, table=TABLE):
    """every figure at every corner of the table"""
    from . import speed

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
        found = [Figure(corner, "gm", gm.value * 1e6, "uS", gm.sources)]
        found.append(triode_kn_overstatement(kit, intent, corner, gm))
        found.append(follower_loss(kit, intent, corner))
        found.append(Figure(corner, "constant_error", 100 * (k.value / hand.value - 1), "%",
                            [f"k {k.value:.4g} 1/V against the hand value {hand.value:.4g} 1/V"],
                            "+-25"))
        found.append(bandwidth(kit, intent, corner))
        found.extend(headroom(kit, intent, corner))
        found.extend(offset_budget(kit, intent, corner))
        found.append(supply_budget(kit, intent, corner))
        found.append(pinch_frequency(kit, memristor_intent, corner))

        # put each measured figure after its estimate; the crossings have no measurements
        if corner in SPEC_CORNERS:
            for estimate, figure in measured_figures(kit, intent, corner, hand):
                place = next(index for index, other in enumerate(found) if other.name == estimate)
                found.insert(place + 1, figure)
            found.extend(speed.speed_budget(kit, intent, corner))
            found.extend(speed.release_budget(kit, intent, corner))
        figures.extend(found)
    figures.extend(follower_widths(kit, intent))
    figures.extend(block_budgets(kit, intent))
    figures.extend(speed.supply_bounds(kit, intent))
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
