"""Small ngspice circuits that check the hand analysis"""

import os
import subprocess
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
PROCESS = {"tt": ("tt", 27, 3.3), "ss_hot": ("ss", 125, 3.0), "ff_cold": ("ff", -40, 3.3),
           "ss_cold_3v0": ("ss", -40, 3.0), "ss_cold_3v3": ("ss", -40, 3.3), "ff_hot_3v0": ("ff", 125, 3.0)}


def header(corner, section=""):
    process, temp, vdd = PROCESS[corner]
    return (f"* {corner}\n.lib {KIT}/models/cornerMOShv.lib mos_{process}{section}\n.temp {temp}\n"
            f".param vdd={vdd} vref={vdd / 2}\n"), vdd


def run(deck, folder, outputs, log=None):
    """run one deck in its own folder and read each wrdata file it writes"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("errors: 0", ""):
        raise RuntimeError(f"ngspice failed in {folder}, see deck.log")
    if log is not None:
        log.append(result.stdout)
    data = {}
    for name in outputs:
        lines = (folder / name).read_text().splitlines()
        names = lines[0].split()
        rows = np.array([[float(cell) for cell in line.split()] for line in lines[1:]])
        if rows.ndim != 2 or rows.shape[1] != len(names):
            raise RuntimeError(f"{folder / name}: cannot be read")
        data[name] = {vector: rows[:, index] for index, vector in enumerate(names)}
    return data


def control(body):
    return (f".control\npre_osdi {KIT}/osdi/psp103.osdi\nset num_threads=1\nset wr_singlescale\n"
            f"set wr_vecnames\n{body}\n.endc\n.end\n")


def triode_pair(corner, w, l, vg, drive="antiphase", source_offset=0.0, source_resistance=0.0,
                gate_offset=0.0, mp_width=None, well="d"):
    """MP and MN with ideal sources, P and N at VREF (or offset, or behind a resistance)

    The wells sit on the drains as drawn, or on another node such as vref.
    """
    text, _ = header(corner)
    if drive == "antiphase":
        gates = ("egp gp 0 vol='vref + {vg} + {offset} + 0.5 * v(v2)'\n"
                 "egn gn 0 vol='vref + {vg} - 0.5 * v(v2)'\n")
    else:
        gates = "egp gp 0 vol='vref + {vg} + {offset} + v(v2)'\nvgn gn 0 {{vref + {vg}}}\n"
    text += gates.format(vg=vg, offset=gate_offset)
    text += (
        ".options reltol=1e-6 abstol=1e-15\n"
        "v1 v1 0 0\nv2 v2 0 0\nvref vref 0 {vref}\n"
        "ed d 0 vol='vref + v(v1)'\n"
        f"vsp sp 0 {{vref + {source_offset / 2}}}\nvsn sn 0 {{vref - {source_offset / 2}}}\n"
        f"rp sp p {max(source_resistance, 1e-3)}\nrn sn n {max(source_resistance, 1e-3)}\n"
        f"xmp d gp p {well} sg13_hv_nmos w={mp_width or w} l={l} ng=1\n"
        f"xmn d gn n {well} sg13_hv_nmos w={w} l={l} ng=1\n")
    text += control(
        "dc v2 -0.2 0.2 0.05 v1 -0.2 0.2 0.05\n"
        "let difference = i(vsp) - i(vsn)\nlet v1 = v(v1)\n"
        "wrdata pair.txt v1 difference")
    return text


def gate_follower(corner, w, l, source_w, source_l, current, gate, source="copy"):
    """One gate follower on its own well, fed from VDD by a PMOS copy of current or by an ideal source"""
    text, vdd = header(corner)
    text += f"vdd vdd 0 {vdd}\nvg g 0 {gate}\n"
    if source == "copy":
        text += (f"ibias fp 0 dc {current}\nxd fp fp vdd vdd sg13_hv_pmos w={source_w} l={source_l} ng=1\n"
                 f"xs s fp vdd vdd sg13_hv_pmos w={source_w} l={source_l} ng=1\n")
    else:
        text += f"ifeed vdd s dc {current}\n"
    text += f"xf 0 g s s sg13_hv_pmos w={w} l={l} ng=1\n"
    text += control("dc vg {} {} 0.05\nlet out = v(s)\nlet gate = v(g)\nwrdata follower.txt gate out".format(
        gate - 0.1, gate + 0.1))
    return text


def differential_pair(corner, w, l, tail, load_drop, step=1e-3):
    """two OTA input devices on one tail, drains on ideal sources"""
    text, vdd = header(corner)
    text += (
        f"vd d 0 {vdd - load_drop}\nvdp dp d 0\nvdn dn d 0\n"
        "vid id 0 0\nvref vref 0 {vref}\n"
        "egp gp 0 vol='vref + 0.5 * v(id)'\negn gn 0 vol='vref - 0.5 * v(id)'\n"
        f"xmp dp gp s 0 sg13_hv_nmos w={w} l={l} ng=1\n"
        f"xmn dn gn s 0 sg13_hv_nmos w={w} l={l} ng=1\n"
        f"itail s 0 {tail}\n")
    text += control(
        f"dc vid {-step} {step} {step}\n"
        "let difference = i(vdn) - i(vdp)\n"
        "wrdata pair.txt difference")
    return text


def bilinear(data):
    """least-squares fit of the pair's difference current to K v1 v2 + a v1 + b v2 + c"""
    v2, v1, current = data["v-sweep"], data["v1"], data["difference"]
    basis = np.column_stack([v1 * v2, v1, v2, np.ones_like(v1)])
    coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
    return coefficients, current - basis @ coefficients


def mirror_montecarlo(w, l, current, samples, seed=1):
    """one NMOS mirror with its output drain following the input, over mismatch samples"""
    text, _ = header("tt", "_mismatch")
    text += (
        f"iin 0 d1 dc {current}\n"
        f"xm1 d1 d1 0 0 sg13_hv_nmos w={w} l={l} ng=1\n"
        "eout d2 0 d1 0 1\n"
        f"xm2 d2 d1 0 0 sg13_hv_nmos w={w} l={l} ng=1\n")

    # Reseed once and reset before each sample, because .option seed reseeds at every parse.
    text += control(
        f"set numdgt=12\nsetseed {seed}\nlet sample = 0\nwhile sample < {samples}\n  reset\n  op\n"
        f"  let mirror_ratio = -i(eout) / {current}\n  print mirror_ratio\n"
        "  let sample = sample + 1\nend")
    return text
