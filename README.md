# titmouse-cells

titmouse-cells is a Python library of analog layout primitives for the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos). You describe a cell in YAML, and the library draws its layout with the kit's own PCells and writes a SPICE subcircuit, a LEF abstract and an xschem symbol for it. The primitives are meant for the four-quadrant multiplier and the memristor emulator of the reference paper (Four quadrant analog multiplier based memristor emulator using single active element), whose first building block is the isolated triode pair of the multiplier.

The library draws these primitives:

| Primitive | Pattern | Description key |
|---|---|---|
| device row | one orientation, dummies at both ends | `pattern: row` |
| pair | ABAB or ABBA, with dummies | `pattern: interdigitated` or `common_centroid` |
| ratioed mirror | 1:N from one unit size, centroids equal | `common_centroid` with a `ratio` and a shared gate |
| split-well PMOS pair | each member in two n-wells on its own source, wells A B B A | `pattern: split_well` |
| tap row | a contacted tap strip across a row every N unit places | `taps: N` |
| unit cap array | unit `cmim` capacitors in common centroid, a ring of dummy units | `device: cap_cmim` |

The generator draws the gate straps, one ThickGateOx box over each group and a closed, contacted guard ring: a p+ substrate ring around NMOS, an n+ well ring inside the n-well of PMOS, and for an isolated NMOS group a p+ tie ring for its p-well, an n-well wall with nBuLay under it and the substrate ring outside. Every cell has a substrate ring around all of its groups.

## What you need

| Tool | Used for |
|---|---|
| Python 3.11 with PyYAML, klayout, NumPy and pytest | the library, the hand analysis, the bench post steps and the tests |
| KLayout 0.30 | drawing with the kit's PCells (`klayout -zz -r`) |
| xschem | netlisting the testbenches, and the symbol test |
| ngspice 45 | the kit characterisation, the bench tests and the second simulations of the hand analysis |
| IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` | PCells, models and xschem set-up |
| `signoff` | sign-off of every layout, netlist and figure |

`signoff` is the project's sign-off command, installed on the machine and not part of this repository. It runs the kit's DRC, LVS and extraction and judges the LEF and the specification rows. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is printed at the end of every check.

Set `PDK=ihp-sg13g2` before you run anything by hand, because the machine's default kit is another one. The Makefile sets it for you.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every cell of `tests/cases/` into `build/gds`, `build/spice`, `build/lef` and `build/sym`, as many cells at a time as `nproc` reports (each cell has its own temporary folder, so parallel builds are safe). Note that `nproc` follows OMP_NUM_THREADS, which signoff sets to the cores it gives a job |
| `make JOBS=N`, `make -j N` | the same, N cells at a time |
| `make blocks` | netlists the block schematics `xschem/bias.sch`, `xschem/cdta.sch` and `xschem/fqam.sch` to subcircuits in `build/spice` |
| `make benches` | runs `make blocks`, then netlists each testbench of `benches/primitives/` to a plain ngspice deck in `build/benches`, and those of `benches/fqam/`, `benches/cdta/` and `benches/bias/` into their own folders under `build/benches` |
| `make cace-templates` | turns each multiplier deck into a CACE template in `build/cace/fqam` |
| `make kit` | runs the kit characterisation and rewrites `design/kit_parameters.csv`, and `design/kit_redrawn.csv` for the redrawn CDTA |
| `make analysis` | prints the hand analysis of the multiplier at every corner, with its speed budget, release budget and supply bound, then the figures of the redrawn CDTA |
| `make checks` | runs the own layout checks on every built cell (`make check-ring` runs one of them) |
| `make check` | builds, netlists the benches, runs pytest, prints the hand analysis, runs the own checks, `signoff run signoff/primitives.toml` and `signoff run signoff/fqam.toml`, and prints `signoff/pending` last |
| `python3 xschem/draw.py` | writes the block schematics again from `xschem/bias.cir`, `xschem/cdta.cir` and `xschem/fqam.cir`, and the symbols of the bias block and the CDTA |
| `benches/review/crossing.sh [ss_cold_3v0\|ss_cold_3v3\|ff_hot_3v0]` | runs the block and multiplier benches once at a corner crossing, outside CI |
| `benches/review/crossing.sh rows [CROSSING ...]` | holds the dc bench's rows of the specification, the offset rows over 40 samples, at the crossings (by default ss, -40 C at 3.0 V and 3.3 V), outside CI, and exits 1 when one misses |
| `benches/review/study.sh POINT [--samples N] [--corners "C ..."] [--benches "B ..."]` | runs multiplier benches (by default every one at the three corners) on one point of the sizing or gate drive study, in a copy of the tree under `build/study` |
| `python -m titmouse.speed --sizes FILE --table TABLE` | prints the speed budget, constant and untrimmed offset of one design from its kit table |
| `python -m titmouse.offset_terms` | runs the multiplier's offset over mismatch of one group of devices at a time, beside the offset budget |
| `titmouse build FILE.yaml` | builds one cell after `pip install .`; `python -m titmouse build FILE.yaml` with `PYTHONPATH=src` does the same from the source tree |
| `python -m titmouse.checks CHECK FILE.gds` | runs one own check on one layout; `matching` and `ties` also need `--description FILE.yaml` |
| `python -m titmouse.measure BENCH --dir DIR` | forms one bench's figures from the data files in a run folder |

`.ci/run` does what CI does: it makes a fresh virtual environment with the Python packages, installs the library into it with `pip install .` and runs `make check`. It passes with an empty HOME.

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
| `groups[].device` | `sg13_hv_nmos`, `sg13_hv_pmos` or `cap_cmim` |
| `groups[].w`, `l` | width of one finger and channel length, with a unit (`2u`, `500n`) on the 5 nm grid |
| `groups[].fingers` | fingers of one member unit (default 1) |
| `groups[].members` | each member's terminal nets (`d`, `g`, `s`, or `top`, `bottom` for a capacitor) |
| `groups[].ratio` | units of each member, in member order (default all 1) |
| `groups[].pattern` | `row`, `interdigitated`, `common_centroid`, or `split_well` for a PMOS pair |
| `groups[].dummies` | dummy units at each end (default 0), with every terminal on the group's body net; at each end of each well for `split_well`; 0 or 1 ring of dummy units for `cap_cmim` |
| `groups[].taps` | MOS rows only: a tap strip after every this many unit places, dummies counted (default none) |
| `groups[].isolated` | NMOS only: the isolated p-well's net and the n-well wall's net |
| `groups[].nwell` | PMOS only, and required except for `split_well`: the n-well's net |
| `ring` | the substrate guard ring's kind (`substrate`) and net |
| `ports` | the cell's ports in order, as the SPICE view and the symbol list them |

Every group needs `name`, `device`, `w`, `l`, `members` and `pattern`, and a PMOS group that is not a split-well pair needs `nwell` too.

A member has `ratio` times `fingers` units, and each unit is one PCell with one finger of width `w`, or one `cmim` capacitor of `w` by `l`. The body of a plain NMOS group is the ring's net, of a PMOS group its `nwell` net, of an isolated group its p-well net, and of each member of a split-well pair its own source.

A ratioed mirror is a common-centroid group whose members share the gate and the source:

```yaml
  - name: mirror
    device: sg13_hv_nmos
    w: 2u
    l: 2u
    fingers: 2
    members:
      IN: {d: G, g: G, s: VSS}
      OA: {d: OA, g: G, s: VSS}
      OB: {d: OB, g: G, s: VSS}
    ratio: [1, 2, 4]
    pattern: common_centroid
    dummies: 1
```

A bad description stops the build with one line naming the file, the key and the reason, and nothing is written for that cell. These are refused:

- an unknown key or device type
- a size off the 5 nm grid, without a unit, or under the kit's minimum (0.3 um a finger for MOS)
- an sg13_hv_nmos shorter than 0.6 um or an sg13_hv_pmos shorter than 0.5 um, the shortest that the process specification rates for 3.3 V on the gate
- a pattern that cannot hold the ratio (interdigitated needs equal unit counts, common centroid at most one member with an odd count)
- a finger wider than 30 um, whose middle would lie more than 20 um from the ring (LU.b)
- a split-well pair that is not two sg13_hv_pmos members of equal, even unit counts on two source nets, or that names an `nwell` or `taps`
- a `taps` count that does not cut the row into equal runs
- a cap array with fingers, more than one ring of dummies, members on different bottom nets, a top on the bottom net, or a unit over 5625 um2 (MIM.g)
- a net that only one terminal touches, unless it is a port
- a port that no device touches, and a tie net (ring, well) that is not a port
- a cell without a ring, a well on the ring's net, and an isolated group whose two wells share a net
- a capacitor plate on the ring's net, because nothing joins it to the ring yet, and a split-well member's drain or gate on its own source, which leaves the device shorted or off
- a net of one group used again by another group, as a terminal or a well, because routing between groups is not built yet (the ring's net is the exception)
- a group of more than 1000 unit places, dummies counted (a cap array counts its ring of dummy units), to stop a slip such as 10000 fingers for 10
- two names or nets that differ only in case, which SPICE and LVS would merge
- any kit but ihp-sg13g2
- and, after drawing, a layout that leaves a part of an N+ area more than 20 um from a substrate tie (LU.b), as the `latchup` check finds it

## Layout conventions

Units are spaced 0.6 um apart with the source on the left of each unit. Drains and sources run up to Metal2 tracks above the group, gates run down to Metal2 tracks below, and a net with tracks on both sides is joined by a Metal1 link at the left end. Every terminal on the group's body net, the dummies among them, is strapped in Metal1 straight to the group's own ring. A terminal on another tie net of its own group keeps its Metal2 track, and the track runs on to the right over the inner rings and ends in a Via1 on the ring of its net:

| Group | Terminal on | Joined by |
|---|---|---|
| plain NMOS | the ring's net | its strap to the group's ring, which is the body |
| PMOS | the ring's net (a follower's drain, a gate held on) | its track, to the substrate ring |
| isolated NMOS | the ring's net | its track, over the wall, to the substrate ring |
| isolated NMOS | its n-well wall's net | its track, over the p-well tie, to the wall's n+ ring |
| split-well pair | the ring's net | its Metal3 bus, to the substrate ring through a Via2 and Via1 |
| split-well pair | the other member's source | the source's Metal3 bus, and a Metal3 link at the left where a gate meets a source |

Ports are labelled in the top cell as text on Metal2 (10/25) on their track, or on Metal1 (8/25) on their ring.

A tap strip is a contacted Activ and Metal1 column, p+ in an NMOS row and n+ in a PMOS row's well, that runs across the row from one side of the group's ring to the other. Because the number of unit places is a whole number of runs, the strips sit symmetrically and leave every centroid where it was.

A split-well pair is drawn as four one-member rows side by side, A B B A, 1.8 um apart (NW.b1). Each row has its own n-well and n+ ring on its member's source, with its dummies at both ends. Metal2 risers at the same place in every well take the drain, the gate and the source (from the ring) to Metal3 buses above and below the wells, where the ports are labelled (30/25). A net on a gate and on a drain or source has a bus on both sides, the outermost ones, joined by a Metal3 link left of the wells.

A cap array places its units in one core row in the order of its pattern, 1.8 um apart, inside a ring of dummy units (a row above and a row below, each with a dummy over every column of the core row, and one unit at each end). The members' bottom plates form one Metal5 plane under the core row, brought out on Metal4 at both ends and labelled there (50/25). The dummies have both plates on the ring's net, on a Metal5 frame of their own 0.6 um from the plane and tied through via stacks and Metal1 to the substrate ring, so that a member's top plate sees no bottom-plate net beside it. The end dummies stand further out than the pitch (1.18 um for 5 um units), so that the end units see as much bare plane beside them as the inner units. Each member unit's top plate goes through TopVia2 to a 2 um TopMetal2 strap of the same length for every unit, up or down over the dummy row to its member's TopMetal1 bus, where the port is labelled (126/25).

## Own layout checks

`make checks` runs five checks of the layout that signoff does not make, on every built cell. Each prints one line a finding and exits non-zero on any finding, and an input that it cannot read (a missing or garbled GDS, a missing description) fails it.

| Check | Fails when |
|---|---|
| `matching` | a described member is not found among the devices extracted with klayout.db (LayoutToNetlist), or members of a group differ in unit size, orientation, centroid (beyond 5 nm) or dummy count, a device lies half a 5 nm grid step or more off its row's pitch or height, the steps across tap strips or between split wells differ, a tap strip is not midway between the gates beside it or the row has not the described count of strips, a split well's n-well or n+ ring stands otherwise about its gates than the other wells', or a cap array's rows of dummies above and below are not full and on the core row's columns |
| `ring` | a device is outside a closed, contacted p+ substrate ring, an NMOS device outside a closed p+ ring of its own p-region, a PMOS device outside a closed n+ ring in its own n-well, a ring is not covered by Metal1, or an nBuLay is not enclosed by a closed n-well wall with its tap ring |
| `ties` | a tap (in the substrate, in an isolated p-well, in an n-well or on an n-well wall) is on a metal net whose labels are not exactly the net the description gives its region, a label lies on no metal of its layer, a tie net's label is on a net with no tap of that net, or a well holds no described unit or units of two described nets |
| `latchup` | a part of an N+ area outside a well lies more than 20 um from a contacted p+ tie of the same p-region (the kit's LU.b, tested at every point) |
| `widemetal` | the space beside a wide line is under 0.22 um on Metal1 (wider than 0.3 um) or 0.24 um on Metal2 to Metal5 (wider than 0.39 um) over a run above 1 um, under 0.6 um where width and run pass 10 um, or under 5 um on TopMetal2 (wider than 5 um, run above 50 um) |

A ring counts as contacted when its Activ, cut to the parts within 0.22 um of a contact, is still closed, and every outer corner has a contact within 0.35 um. The generator's widest gap between contacts is 0.37 um and one missing contact leaves 0.52 um. A contact missing where a tap strip meets a ring is not found, because the strip's own contacts lie within reach; that case is a listed miss in `signoff/pending`.

## Testbenches

The benches in `benches/primitives/` are xschem schematics that place the cells' symbols from `build/sym`. `make benches` netlists them with the kit's xschemrc, and signoff runs the decks on the extracted netlists at each corner.

| Bench | Cell | Prints |
|---|---|---|
| `mirror` | nmos_mirror, pmos_mirror | `ratio_error_pct` of each output against its drawn ratio, with 20 uA into the input and each output held at the input's drain voltage |
| `caparray` | cap_array | `ratio_error_pct` of members CB and CC against CA, from each top plate's current at 1 MHz with the bottom plate driven |
| `follower` | split_well_pair | `gain` of each follower at 1 kHz with 10 uA from VDD into its source |

The mirror cells are extracted with wire resistance (`parasitics = "rc"`), so the source straps and the ring count.

## Hand analysis

The multiplier is designed against a hand analysis that reads the kit's models, never a layout, so a planted layout fault cannot move the value it is judged against. It has two parts.

`python -m titmouse.kit` runs single-device ngspice decks (in `src/titmouse/kit/decks`) at each device's own operating point and writes `design/kit_parameters.csv`. The operating points come from the intended sizes and currents in `design/fqam.yaml` and `design/memristor.yaml`. It covers the three corners of the specification and the crossings ss at -40 C at 3.0 V and 3.3 V (`ss_cold_3v0`, `ss_cold_3v3`) and ff at 125 C and 3.0 V (`ff_hot_3v0`). Bias currents marked `tracks: kn` are scaled with the triode K_N of the pair. The gate followers' current is marked `tracks: bias`: the kit runs the drawn bias block (`bias.netlist`) into the multiplier's NMOS diode at each corner and scales the followers' current with its output, which falls below K_N's tracking at 3.0 V. `triode.well` names the node that the pair's isolated p-well sits on, `drain` (V1, as drawn) or `vref`. Edit the YAML files, not the table, and run `make kit` again. A test regenerates the table and fails if it differs from the committed one.

| Row | Measured as |
|---|---|
| `follower_vsg`, `follower_vt` | source-gate voltage of one gate follower at its current with the well on its source (this is VG), and its threshold |
| `bias_current` | the drawn bias block's output into the multiplier's NMOS diode, PD low |
| `follower_source_vdsat`, `follower_source_droop` | the PSP saturation voltage of the follower's PMOS copy with its drain at the peak gate VREF + VG + v2/2, and the share of its current that it loses between the lowest and the highest gate |
| `triode_kn` | K_N of one triode device at MP's bias (gate at VREF + VG, source at VREF, p-well on the drain or on VREF as `triode.well` says), d²I/dV_G dV_D × L/W |
| `triode_gsource`, `triode_gsource_offset` | its source conductance at v1 = 0, and at the offset point v1 = +200 mV |
| `triode_vt0`, `triode_vt_body`, `triode_vt_offset` | its threshold by the steepest tangent at Vds = 0.1 V, with Vsb = 0, with Vsb = VREF, and with the well as at the offset point |
| `triode_peak_current` | the largest current of one triode device over the input square |
| `triode_residual`, `triode_vg_floor` | the largest residual of the pair alone over the 9 × 9 input square at VG (ideal sources, antiphase gates), and the lowest VG at which it stays within `triode.residual_share` |
| `ota_gm`, `ota_n`, `ota_ksat` | gm, slope factor 1 + gmb/gm and saturation parameter n gm² / (2 I_D W/L) of one OTA input device at half the tail, its source finding its own level |
| `ota_load_gm_over_id`, `copy_gm_over_id` | gm/I_D of the OTA load and of a CDU copy device, diode connected |
| `memristor_ota_gm` | gm of the memristor's OTA input device at its own nanoampere bias |
| `avt_*`, `abeta_*` | the kit's mismatch coefficients for one device (sigma = A / sqrt(W L)), with a 100-sample Monte Carlo check |
| `speed.DEVICE.STATE.QUANTITY` | gm, gmb, gds, cgg, cgs, css, cjd, cjs and the gate overlap of each device under `speed.devices`, as a diode on its current or at fixed voltages, in the two states of the ac bench (v1: v1 = 0, v2 = +200 mV; v2: v1 = +200 mV, v2 = 0), at tt, ss_hot and ff_cold |

`python -m titmouse.analysis` reads only that table and the YAML files and prints every figure with its corner and the source of each parameter. The figures are gm from eq. (3) with the OTA device's own saturation parameter and slope factor, the multiplication constant of eqs. (7)-(8) with the loss of the followers' input resistance, the offset terms of eqs. (26)-(31) with the further terms of the offset budget as 3-sigma figures in percent of full scale, the supply budget, the bandwidth, the gate drive window (the copy's headroom under the peak gate, the gate's droop over the swing, VG against the pair's floor, and the range of follower widths that keeps VG inside the window at every corner and crossing) and the lowest frequency of a pinched loop from eq. (25). The speed budget (`titmouse.speed`) adds, at each specification corner and in both states, the pole of every node of the v1 and v2 paths, each path's -3 dB frequency and peaking, the step of the input share above the loops, the unity gain and phase margin of every loop, the share of a common-mode current that reaches Z at 2 MHz, and the least ff_cold supply for 20 MHz at ss_hot with and without trim. `design/redrawn.yaml` holds the redrawn CDTA's sizes and currents in the same form, with its own table. The hand value of k is the one at tt, and every corner is held to it. `doc/analysis.rst` gives the figures of the first sizing and what they mean for the next design step.

## Multiplier testbenches

The benches in `benches/fqam/` place the block's symbol `xschem/fqam.sym` (ports VDD, VSS, VREF, PD, V1, V2P, V2N, VO, IO) with ideal sources: VREF at VDD/2, V1 = VREF + v1, V2P and V2N at VREF ± v2/2 from one differential source, PD active high, VO into 0.5 pF and IO held at VREF. Each deck writes its waveforms with `wrdata` into its run folder, and its post step, `python -m titmouse.measure BENCH`, forms the figures from those files and prints them as `name = number`. signoff runs the post step from the project root with `$SIGNOFF_DIR` naming the run folder. You can run it by hand on a folder with `--dir DIR`, and `--hand-constant K` replaces the hand value of k (1/V). FS is the full scale, |k| × 0.2 V × 0.2 V, with k fitted.

| Bench | Prints | How it is formed |
|---|---|---|
| `dc` | `constant_error_pct` | 100 (k / k_hand − 1), with k from the least-squares fit VO = k v1 v2 + a v1 + b v2 + c over the 81 grid points of the ±200 mV square |
| | `nonlinearity_pct_fs` | largest residual of the fit, of either sign, in % of FS |
| | `offset_pct_fs` | VO at v1 = +200 mV and v2 = 0, signed, in % of FS |
| | `offset_v2_pct_fs` | VO at v1 = 0 and v2 = +200 mV, signed, in % of FS |
| | `constant_per_v` | the fitted k, for the datasheet |
| `ac` | `bandwidth_mhz` | the lower of `bandwidth_v1_mhz` (AC on v1, v2 at +200 mV) and `bandwidth_v2_mhz` (AC on v2, v1 at +200 mV), each the first frequency where the gain falls below 1/√2 of its value at 10 kHz |
| | `peaking_db`, first for v1, then for v2 | the largest gain over the sweep (10 kHz to 10 GHz, 20 points a decade) against the gain at 10 kHz, in dB, and 0 when no point rises above it |
| | `peaking_v1_db`, `peaking_v2_db` | the same two figures under the name of their path |
| `thd` | `thd_pct`, first for v1, then for v2 | harmonics 2 to 10 against the fundamental, from an FFT of the last four periods of a 100 mV, 1 MHz sine (2 µs to 6 µs) with the other input at +200 mV |
| `supply` | `idd_active_ua`, `idd_pd_ua` | largest current drawn from VDD over the 81 points of the square, with PD released and with PD asserted |
| `settle` | `settling_us` | time from the PD release until VO stays within 1 % of the final product, the output at the deck's DC point with PD released, with both inputs at +200 mV and a run to 31 µs |
| `twotone` | `imd_suppression_db` | the smaller of the products at 29 kHz and 31 kHz against the largest product at p × 30 kHz ± q × 1 kHz (p and q from 1 to 3, except both 1), from an FFT of the last 1 ms, with 100 mV at 1 kHz on v1 and at 30 kHz on v2 |

The dc bench releases PD at 0.5 µs and holds both inputs at zero for 10 ms before it steps them over the grid, so that the offset is read after an active hold of at least 10 ms. Each grid point is the last time point of its plateau, the run of time points on which both inputs stay within 0.5 mV of the point. A plateau counts only if it starts at least 10 ms after the PD release and lasts at least 1 µs, and each of the 81 points must be found exactly once. The 1 µs floor drops a time point that lands on a grid point while both inputs ramp together.

A post step fails when it cannot form a figure: a missing file or vector, a garbled, short or non-finite record, a missing or repeated grid point, no PD release or no -3 dB point. It then prints the file and the reason on stderr, prints no figure, and exits 1. The settle bench also fails when the final product has the opposite sign of the hand full scale or is under 10 % of it, because a dead or inverted output would otherwise read as settled. It fails, too, when the run ends before VO has settled: over the last 1 µs VO must move by no more than a tenth of the band, 0.1 % of the final product, and its time-weighted mean must lie within that tenth of the final product. The settling time is interpolated to where VO re-enters the band. The final product is read from the deck's own DC point with PD released (`settle_final.txt`), which must hold that one point. Figures are printed with six significant digits, so a power-down current of a few picoamperes prints as `5e-06` µA. Such a figure needs `as_printed` in the bench's signoff entry.

The tests run every bench end to end on a behavioural stand-in, `tests/cases/fqam_standin.spice`, whose parameters predict each figure. The stand-in is written for the tests only and is never part of a signed-off block. `benches/cace_template.py` turns a netlisted deck into a CACE template (the `CACE{name}` fields of the CACE reference manual, section Template Format). CACE's own ngspice tool takes an xschem schematic as its template and stops on a netlist template with "TODO: Implement substitution for spice templates!" (the branch for a netlist template in its ngspice tool's source, read as stored in a public code index; which releases carry it was not checked), so the datasheet that uses these templates needs either that branch or a template made from the schematic. The CACE datasheets are not built yet.

## Block testbenches

The benches in `benches/cdta/` and `benches/bias/` place the symbols `xschem/cdta.sym` and `xschem/bias.sym`. IB and IBF of the CDTA each come from a bias block, as in the multiplier. Where a figure depends on the triode pair, a stand-in of the pair's sizes is drawn in the bench from kit devices: a 16u/6.7u PMOS follower on its own well, carrying 0.8 of a third bias block's output, drives the gate of one 10u/8.5u triode NMOS whose source sits at VREF and whose well sits on its drain, as in the multiplier. The stand-in gives the pair's largest current (gate at VG + 100 mV, drain 200 mV either side of the source), its source resistance at VG and its K_N W/L. The decks use `.options reltol=1e-6 abstol=1e-14 rshunt=1e12`, because at 1e-5 the copies' currents into Z still moved by 50 nA between solutions. ngspice reaches every operating point of these benches and of the multiplier's directly or by gmin stepping, at the three corners and with the kit's mismatch, and `tests/test_convergence.py` fails if the operating point of a bench deck needs the transient fallback. Two parts of the blocks are there for this. In the bias block, XMS5 and XMS6 lift N1 while gmin stepping loads it, because between the start-up inverter's trip and the operating point only the 1/20 copy lifts N1, and gmin stepping used to stall there. In power-down, the CDTA holds the cascode sources of its four output mirrors (DPQ, NQ, DNQ, ZQ) at VSS and its OTA load diodes (LN, LP) at VDD, because at -40 °C leakage alone left these nodes undefined. The added devices carry `mm_ok=0`, so that they take no draws from the kit's mismatch and every other device keeps the mismatch of its Monte Carlo samples. Each DC figure is still read from the second point of a 1 nV step of VZ. The step was needed while the fallback left points tens of nanoamperes off, and it is kept so that the decks read their figures as before. Newton now repeats the first point there.

| Bench | Prints | How it is formed |
|---|---|---|
| `operating` | `rin_ratio` | the stand-in's source resistance over the largest AC input resistance (1 kHz) at P or N, over nine common-mode currents from the pair's largest sourced to its largest sunk current |
| | `gm_us`, `gm_xp_us` | the AC transconductance at 1 kHz from Z to XN and to XP, with both outputs held at VREF |
| | `linear_range_mv` | from the post step `cdta`: the smaller side of the Z range around VREF over which (I(v) − I(0)) / v stays within 1 % of the small-signal gm, from a DC sweep of Z in 2 mV steps |
| | `idd_cdta_ua` | the CDTA's own VDD current, with no pair current and with the pair's largest current sunk and sourced at both inputs |
| | `idd_pd_ua` | the magnitudes of the CDTA's VDD and VREF currents added, PD asserted |
| `match` | `vp_vn_sink_mv`, `vp_vn_source_mv` | V_P − V_N with both inputs sinking, then sourcing, the pair's largest current |
| | `copy_sink_pct`, `copy_source_pct` | the current into Z over that common-mode current, in percent |
| | `ota_offset_mv` | the Z voltage, against VREF, at which the XN output current is zero, from 1 mV either side |
| `ratio` | `constant_error_pct` | from the post step `ratio`: 100 (r_hand / r − 1) at 3.0 V and at 3.3 V, where r is the OTA's DC gm over the stand-in's K_N W/L (d²I/dVg dVd with 10 mV steps) and r_hand the same ratio of the hand analysis at tt |
| | `vdd_term_pct` | the change of k from 3.3 V to 3.0 V |
| | `ratio_3v0_v`, `ratio_3v3_v` | r itself at 3.0 V and 3.3 V |
| | `iout_ua`, `idd_bias_ua` | one bias block's output current, and its VDD current with the output included, at the corner's VDD |
| | `iout_3v0_ua`, `iout_3v3_ua` | the output current at 3.0 V and at 3.3 V |
| `startup` | `started` | from the post step `startup`: 1 when the output current after a 10 µs VDD ramp lies within 1 % of the final current after the release below |
| | `idd_pd_ua` | the largest VDD current while PD stays within 1 µV of its high level, from 1 µs after the start |
| | `release_us` | the time from PD falling through half its level until the output current stays within 1 % of its mean over the last 2 µs |

The rows that hold these figures are in `signoff/fqam.toml`, next to the locked rows of the multiplier. Each limit is written once, with the figure of the hand analysis that it comes from. Until the blocks have layouts, each row is met or missed on the schematic: the row itself stays open in `signoff/pending`, and its item `ROW/schematic` is judged. The post steps run with `.venv/bin/python`; give `-D python=python3` to signoff where there is no virtual environment. The CDTA and the bias block (in `doc/`) gives the design of both blocks and their figures.

## Repository

| Path | Contents |
|---|---|
| `src/titmouse/description.py` | loading and validation of a cell description |
| `src/titmouse/layout/` | drawing with klayout.db |
| `src/titmouse/views/` | SPICE, LEF and xschem symbol writers |
| `src/titmouse/checks/` | the own layout checks |
| `src/titmouse/kit/` | the kit characterisation and its single-device decks |
| `src/titmouse/analysis.py` | the hand analysis of the multiplier |
| `src/titmouse/measure/` | the post steps of the multiplier and block benches |
| `design/` | intended sizes and currents of the blocks, and the generated kit parameter table |
| `xschem/` | the block schematics and symbols of the bias block and the CDTA, their SPICE sources and the script that draws them (`draw.py`), and the multiplier's symbol |
| `tests/cases/` | the test cells that `signoff` checks; the checks' tests write their layouts into `tests/cases/checks/`, which is not committed |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `benches/primitives/` | the primitives' testbenches |
| `benches/fqam/` | the multiplier's testbenches, and `benches/cace_template.py` |
| `benches/cdta/`, `benches/bias/` | the block testbenches of the CDTA and the bias block |
| `benches/review/` | study decks of review cases, on cut-down circuits with ideal sources (`run.sh`), and the crossing run of the block benches (`crossing.sh`) |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `doc/` | the review table, the block rules, the primitives' datasheet, the hand analysis and the CDTA and bias datasheet |
