# titmouse-cells

titmouse-cells is a Python library of analog layout primitives for the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos). You describe a cell in YAML, and the library draws its layout with the kit's own PCells and writes a SPICE subcircuit, a LEF abstract and an xschem symbol for it. The primitives are meant for the four-quadrant multiplier and the memristor emulator of the reference paper (Four quadrant analog multiplier based memristor emulator using single active element), whose first building block is the isolated triode pair of the multiplier.

The first release draws matched pairs. A group of devices is placed in a row, interdigitated (ABAB) or in common centroid (ABBA), with dummies at both ends and every unit in one orientation. The generator draws the gate straps, one ThickGateOx box over the group and a closed, contacted guard ring: a p+ substrate ring around NMOS, an n+ well ring inside the n-well of PMOS, and for an isolated NMOS group a p+ tie ring for its p-well, an n-well wall with nBuLay under it and the substrate ring outside. Ratioed mirrors, cap arrays, split-well pairs and tap rows are not built yet (see `signoff/pending`).

## What you need

| Tool | Used for |
|---|---|
| Python 3.11 with PyYAML, klayout and pytest | the library and its tests |
| KLayout 0.30 | drawing with the kit's PCells (`klayout -zz -r`) |
| xschem | the symbol test netlists a testbench |
| IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` | PCells, models and xschem set-up |
| `signoff` | sign-off of every layout, netlist and figure |

`signoff` is the project's sign-off command, installed on the machine and not part of this repository. It runs the kit's DRC, LVS and extraction and judges the LEF and the specification rows. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is printed at the end of every check.

Set `PDK=ihp-sg13g2` before you run anything by hand, because the machine's default kit is another one. The Makefile sets it for you.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every cell of `tests/cases/` into `build/gds`, `build/spice`, `build/lef` and `build/sym` |
| `make check` | builds, runs pytest, runs `signoff run signoff/primitives.toml` and prints `signoff/pending` last |
| `python -m titmouse build FILE.yaml` | builds one cell (with `PYTHONPATH=src`) |

`.ci/run` does what CI does: it makes a fresh virtual environment with the Python packages and runs `make check`. It passes with an empty HOME.

Nothing under `build/` is committed.

## Cell description

A cell is one YAML file whose name is the cell's name.

```yaml
cell: triode_pair
kit: ihp-sg13g2
groups:
  - name: triode
    device: sg13_hv_nmos
    isolated: {pwell: VREF, nwell: VDD}
    w: 5u
    l: 6u
    fingers: 2
    members:
      MP: {d: V1, g: GP, s: P}
      MN: {d: V1, g: GN, s: N}
    pattern: common_centroid
    dummies: 1
ring: {kind: substrate, net: VSS}
ports: [V1, GP, GN, P, N, VREF, VDD, VSS]
```

| Key | Meaning |
|---|---|
| `cell` | cell name, equal to the file name |
| `kit` | `ihp-sg13g2`, the only kit supported |
| `groups[].device` | `sg13_hv_nmos`, `sg13_hv_pmos` or `cap_cmim` (cap arrays are not drawn yet) |
| `groups[].w`, `l` | width of one finger and channel length, with a unit (`2u`, `500n`) on the 5 nm grid |
| `groups[].fingers` | fingers of one member unit (default 1) |
| `groups[].members` | each member's terminal nets (`d`, `g`, `s`) |
| `groups[].ratio` | units of each member, in member order (default all 1) |
| `groups[].pattern` | `row`, `interdigitated` or `common_centroid` |
| `groups[].dummies` | dummy units at each end (default 0), with every terminal on the group's body net |
| `groups[].isolated` | NMOS only: the isolated p-well's net and the n-well wall's net |
| `groups[].nwell` | PMOS only, and required: the n-well's net |
| `ring` | the substrate guard ring's kind (`substrate`) and net |
| `ports` | the cell's ports in order, as the SPICE view and the symbol list them |

A member has `ratio` times `fingers` units, and each unit is one PCell with one finger of width `w`. The body of a plain NMOS group is the ring's net, of a PMOS group its `nwell` net, and of an isolated group its p-well net.

A bad description stops the build with one line naming the file, the key and the reason, and nothing is written for that cell. These are refused:

- an unknown key or device type
- a size off the 5 nm grid, without a unit, or under the kit's minimum (0.3 um a finger for MOS)
- an sg13_hv_nmos shorter than 0.6 um or an sg13_hv_pmos shorter than 0.5 um, the shortest that the process specification rates for 3.3 V on the gate
- a pattern that cannot hold the ratio (interdigitated needs equal unit counts, common centroid at most one member with an odd count)
- a net that only one terminal touches, unless it is a port
- a port that no device touches, and a tie net (ring, well) that is not a port
- a cell without a ring, a well on the ring's net, and an isolated group whose two wells share a net
- two names or nets that differ only in case, which SPICE and LVS would merge
- any kit but ihp-sg13g2

## Layout conventions

Units are spaced 0.6 um apart with the source on the left of each unit. Drains and sources run up to Metal2 tracks above the group, gates run down to Metal2 tracks below, and a net with tracks on both sides is joined by a Metal1 link at the left end. Every terminal on the group's body net, the dummies among them, is strapped in Metal1 straight to the group's own ring. Ports are labelled in the top cell as text on Metal2 (10/25) on their track, or on Metal1 (8/25) on their ring. A net that would join two groups needs routing between groups, which is not built yet, so such a cell is refused at layout.

## Repository

| Path | Contents |
|---|---|
| `src/titmouse/description.py` | loading and validation of a cell description |
| `src/titmouse/layout/` | drawing with klayout.db |
| `src/titmouse/views/` | SPICE, LEF and xschem symbol writers |
| `tests/cases/` | test cells, among them the seven cells that `signoff` checks |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `benches/review/` | study decks of two review cases, on cut-down circuits with ideal sources (`run.sh`) |
| `doc/` | the review table and the block rules |
