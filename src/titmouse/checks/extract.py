"""Device and net extraction"""

from dataclasses import dataclass

import klayout.db as db

from . import CheckError, layers

# conductors from contact to TopMetal2, each joined to the next
STACK = (layers.CONT, layers.METAL1, layers.VIA1, layers.METAL2, layers.VIA2, layers.METAL3,
         layers.VIA3, layers.METAL4, layers.VIA4, layers.METAL5, layers.TOPVIA1,
         layers.TOPMETAL1, layers.TOPVIA2, layers.TOPMETAL2)
LABELS = {layers.METAL1: layers.METAL1_LABEL, layers.METAL2: layers.METAL2_LABEL,
          layers.METAL3: layers.METAL3_LABEL, layers.METAL4: layers.METAL4_LABEL,
          layers.METAL5: layers.METAL5_LABEL, layers.TOPMETAL1: layers.TOPMETAL1_LABEL,
          layers.TOPMETAL2: layers.TOPMETAL2_LABEL}
CMIM_F_PER_UM2 = 1.5e-15
SUBSTRATE = "SUBSTRATE"


def connect_stack(lvs, layout):
    """Contact to TopMetal2 each joined to the next, and each metal named by its labels"""
    stack = {spec: lvs.make_polygon_layer(layout.layer(*spec), f"{spec[0]}/{spec[1]}") for spec in STACK}
    regions = list(stack.values())
    for region in regions:
        lvs.connect(region)
    for lower, upper in zip(regions, regions[1:]):
        lvs.connect(lower, upper)
    for metal, label in LABELS.items():
        lvs.connect(stack[metal], lvs.make_text_layer(layout.layer(*label), f"{label[0]}/{label[1]}"))
    return stack


@dataclass
class Device:
    """One extracted device with its nets and the geometry the matching rules read"""
    device: str          # sg13_hv_nmos, sg13_hv_pmos or cap_cmim
    nets: dict           # terminal (S, G, D, B or top, bottom) -> db.Net
    boxes: dict          # terminal -> db.Box of its shapes
    size: tuple          # (W, L) of a transistor or (x, y) of a MIM plate, in nm
    well: int = None     # index of the merged NWell polygon around the gate, None outside
    id: int = None       # the device's id in the extracted netlist

    @property
    def is_mos(self):
        return self.device != "cap_cmim"

    @property
    def centre(self):
        """Gate centre of a transistor, MIM centre of a capacitor, in nm"""
        box = self.boxes["G" if self.is_mos else "top"]
        return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)

    @property
    def extent(self):
        return self.boxes["G" if self.is_mos else "top"]


class Extraction:
    """Devices and nets of a layout, read with the checks' own layer table"""

    def __init__(self, layout, top):
        # Flatten first, so every device lands in the top circuit in the top cell's coordinates.
        top.flatten(-1, True)
        self.layout, self.top = layout, top
        self.lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, top, []))
        self.devices = []
        try:
            self.extract()
        except RuntimeError as error:
            raise CheckError(f"extraction failed ({str(error).splitlines()[0]})") from None
        self.circuit = self.lvs.netlist().circuit_by_name(top.name)
        if self.circuit is not None:
            self.collect()

    def polygons(self, spec):
        return self.lvs.make_polygon_layer(self.layout.layer(*spec), f"{spec[0]}/{spec[1]}")

    def extract(self):
        lvs = self.lvs
        activ, poly, psd = self.polygons(layers.ACTIV), self.polygons(layers.GATPOLY), self.polygons(layers.PSD)
        nwell, nbulay = self.polygons(layers.NWELL), self.polygons(layers.NBULAY)
        thick = self.polygons(layers.THICKGATEOX)
        mim, vmim = self.polygons(layers.MIM), self.polygons(layers.VMIM)
        by_spec = connect_stack(lvs, self.layout)
        substrate = self.lvs.make_polygon_layer(self.layout.layer(), "substrate")

        # derive the diffusions, gates and wells
        p_plus, n_plus = activ & psd, activ - psd
        pwell = nbulay - nwell
        shapes = {
            "nmos_gate": (poly & n_plus & thick) - nwell - pwell,
            "isolated_gate": (poly & n_plus & thick & pwell),
            "pmos_gate": poly & p_plus & thick & nwell,
            "n_diffusion": (n_plus - poly) - nwell,
            "p_diffusion": (p_plus - poly) & nwell,
            "well_tap": n_plus & nwell,
            "substrate_tap": p_plus - nwell - pwell,
            "pwell_tap": p_plus & pwell,
            "pwell": pwell,
        }
        for name, region in shapes.items():
            lvs.register(region, name)

        # extract the transistors, then MIM over Metal5
        lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_hv_nmos"), {
            "SD": shapes["n_diffusion"], "G": shapes["nmos_gate"], "P": poly, "W": substrate})
        lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_hv_nmos"), {
            "SD": shapes["n_diffusion"], "G": shapes["isolated_gate"], "P": poly, "W": pwell})
        lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_hv_pmos"), {
            "SD": shapes["p_diffusion"], "G": shapes["pmos_gate"], "P": poly, "W": nwell})
        lvs.extract_devices(db.DeviceExtractorCapacitor("cap_cmim", CMIM_F_PER_UM2), {
            "P1": mim, "P2": by_spec[layers.METAL5]})

        # connect the diffusions, wells and poly up to TopMetal2
        contacted = [shapes[name] for name in ("n_diffusion", "p_diffusion", "well_tap", "substrate_tap", "pwell_tap")]
        for region in [poly, nwell, pwell, mim, vmim] + contacted:
            lvs.connect(region)
        contact = by_spec[layers.CONT]
        for region in contacted:
            lvs.connect(region, contact)
        lvs.connect(poly, contact)
        lvs.connect(shapes["well_tap"], nwell)
        lvs.connect(shapes["pwell_tap"], pwell)
        lvs.connect(mim, vmim)
        lvs.connect(vmim, by_spec[layers.TOPMETAL1])
        lvs.connect_global(substrate, SUBSTRATE)
        lvs.connect_global(shapes["substrate_tap"], SUBSTRATE)

        lvs.extract_netlist()
        self.nwells = list(db.Region(self.top.begin_shapes_rec(self.layout.layer(*layers.NWELL))).merged().each())

    def collect(self):
        """Read every device's nets, terminal shapes and size"""
        references = {}
        for net in self.circuit.each_net():
            for reference in net.each_terminal():
                references[(reference.device().id(), reference.terminal_id())] = reference
        rename = {"A": "top", "B": "bottom"}
        for device in self.circuit.each_device():
            kind = device.device_class().name
            nets, boxes = {}, {}
            for terminal in device.device_class().terminal_definitions():
                name = terminal.name if kind != "cap_cmim" else rename[terminal.name]
                nets[name] = device.net_for_terminal(terminal.id())
                reference = references.get((device.id(), terminal.id()))
                box = db.Box()
                if reference is not None:
                    for region in self.lvs.shapes_of_terminal(reference, db.ICplxTrans()).values():
                        box += region.bbox()
                boxes[name] = box
            if kind == "cap_cmim":
                size = (boxes["top"].width(), boxes["top"].height())
            else:
                size = (round(device.parameter("W") * 1000), round(device.parameter("L") * 1000))
            record = Device(kind, nets, boxes, size, id=device.id())
            record.well = self.well_of(record)
            self.devices.append(record)

    def well_of(self, device):
        x, y = device.centre
        point = db.Point(round(x), round(y))
        for index, polygon in enumerate(self.nwells):
            if polygon.inside(point):
                return index
        return None
