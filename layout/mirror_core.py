"""Layout of mirror_core."""

import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gds" / "mirror_core.gds"
GRID = 0.005

LAYER = {"active": (1, 0), "poly": (5, 0), "contact": (6, 0), "psd": (14, 0), "nwell": (31, 0),
         "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
         "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "mim": (36, 0),
         "vmim": (129, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "metal3_pin": (30, 2),
         "metal3_text": (30, 25)}

# rule values used below, in um
CONTACT, CONTACT_SPACE = 0.16, 0.2
END_REGION, MID_REGION = 0.34, 0.38
GATE_EXTENSION, GATE_HEAD = 0.18, 0.43
VIA, TRACK, PITCH = 0.19, 0.3, 0.6
ISLAND_SPACE = 0.3

PORTS = ["RBL", "RBLR", "OUTP", "OUTN", "VBP", "VBN", "TG3", "TG2", "TG1", "TG0", "VDDA", "VSS"]
INNER_LABELS = ["d_col", "d_ref", "d_n", "nin"]

# spines, left to right, nearest the arrays last
SPINES = ["VSS", "d_n", "nin", "OUTN", "VBN", "VDDA", "d_ref", "RBLR", "RBL", "d_col", "OUTP", "VBP",
          "TG0", "TG1", "TG2", "TG3"]


def snap(value):
    return round(value / GRID) * GRID


@dataclass
class Island:
    """One active stripe: gates left to right, the outer diffusions contacted, the inner ones not."""
    w: float
    l: float
    gates: list
    left: str
    right: str

    @property
    def length(self):
        return 2 * END_REGION + len(self.gates) * self.l + (len(self.gates) - 1) * MID_REGION


@dataclass
class Row:
    kind: str
    islands: list
    below: list
    above: list
    y: float = 0.0
    tracks: dict = field(default_factory=dict)


def unit(gate, drain):
    return Island(0.34, 3.4, [gate], "d_col", drain)


def series(gate, count, drain):
    return Island(0.34, 3.4, [gate] * count, "d_col", drain)


# column mirror: A is M1 (RBL), B is M2 (OUTP), three rows of 19 unit fingers
A, B = unit("VBP", "RBL"), unit("VBP", "OUTP")
COLUMN_DUMMY = Island(0.34, 3.4, ["VDDA"], "VDDA", "VDDA")
COLUMN_OUTER = [A, B] * 9 + [A]
COLUMN_MIDDLE = [B, A, B, A, B, series("TG0", 4, "OUTP"), A, series("TG1", 2, "OUTP"), unit("TG2", "OUTP"),
                 unit("TG3", "OUTP"), unit("TG3", "OUTP"), A, B, A, B]

# reference mirror: stacks of two gates, M1 to RBLR and M2 to nin, in one row with both feedback devices
REF_A = Island(4.25, 3.4, ["VBP", "VBP"], "d_ref", "RBLR")
REF_B = Island(4.065, 3.4, ["VBP", "VBP"], "d_ref", "nin")
REF_DUMMY = Island(4.25, 3.4, ["VDDA"], "VDDA", "VDDA")
FEEDBACK = [Island(2.0, 1.0, ["RBL"], "VDDA", "d_col"), Island(0.9, 1.0, ["RBLR"], "VDDA", "d_ref")]

# NMOS mirror: stacks of three gates, M1 to nin and M2 to OUTN, in two rows
N_A = Island(2.5, 10.0, ["VBN"] * 3, "d_n", "nin")
N_B = Island(2.5, 10.0, ["VBN"] * 3, "d_n", "OUTN")
N_DUMMY = Island(2.5, 10.0, ["VSS"], "VSS", "VSS")
N_FEEDBACK = Island(0.6, 10.0, ["nin"], "VSS", "d_n")

# VDDA runs between RBL and OUTP, since the ramp on OUTP coupled into RBL is mirrored back out of OUTP
PMOS_BELOW = ["d_col", "d_ref", "RBL", "RBLR", "VDDA", "OUTP", "nin"]
PMOS_ABOVE = ["VBP", "RBL", "RBLR", "TG0", "TG1", "TG2", "TG3", "VDDA"]
NMOS_BELOW = ["d_n", "nin", "OUTN", "VSS"]
NMOS_ABOVE = ["VBN", "nin", "VSS"]

# capacitors, each top plate first: net, bottom net, side in um
CAPACITORS = [("RBL", "VDDA", 10.0), ("RBLR", "VDDA", 18.0), ("nin", "VSS", 20.0)]


class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell("mirror_core")
        self.spine_span = {}

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def touch_spine(self, net, y):
        low, high = self.spine_span.get(net, (y, y))
        self.spine_span[net] = (min(low, y), max(high, y))

    # devices

    def contacts(self, x, y, w):
        """A column of contacts on a diffusion of width w with its Metal1; returns the column's centre."""
        count = max(1, int((w - 0.14 + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE)))
        span = count * CONTACT + (count - 1) * CONTACT_SPACE
        start = y + (w - span) / 2
        for n in range(count):
            bottom = start + n * (CONTACT + CONTACT_SPACE)
            self.rect("contact", x, bottom, x + CONTACT, bottom + CONTACT)
        self.rect("metal1", x - 0.05, start - 0.05, x + CONTACT + 0.05, start + span + 0.05)
        return x + CONTACT / 2

    def island(self, x, y, island, kind):
        """Draw one island with its lower-left active corner at (x, y); returns its straps as (x, net, side, y)."""
        end = x + island.length
        self.rect("active", x, y, end, y + island.w)
        if kind == "p":
            self.rect("psd", x - 0.18, y - 0.3, end + 0.18, y + island.w + GATE_HEAD + 0.18)
        middle = y + island.w / 2
        straps = [(self.contacts(x + 0.07, y, island.w), island.left, "below", middle),
                  (self.contacts(end - 0.07 - CONTACT, y, island.w), island.right, "below", middle)]
        for n, gate in enumerate(island.gates):
            left = x + END_REGION + n * (island.l + MID_REGION)
            self.rect("poly", left, y - GATE_EXTENSION, left + island.l, y + island.w + GATE_HEAD)
            centre = left + island.l / 2
            self.rect("contact", centre - CONTACT / 2, y + island.w + 0.2, centre + CONTACT / 2, y + island.w + 0.36)
            straps.append((centre, gate, "above", y + island.w + 0.15))
        return straps

    # rows and their tracks

    def row(self, row, x0, y):
        """Place a row whose lowest track is at y; returns the y of its highest track."""
        nets = {net for island in row.islands for net in (island.left, island.right)}
        gate_nets = {net for island in row.islands for net in island.gates}
        below = [net for net in row.below if net in nets]
        above = [net for net in row.above if net in gate_nets]
        w = max(island.w for island in row.islands)
        active = y + (len(below) - 1) * PITCH + 0.5
        for n, net in enumerate(below):
            row.tracks[(net, "below")] = active - 0.5 - n * PITCH
        for n, net in enumerate(above):
            row.tracks[(net, "above")] = active + w + 0.6 + n * PITCH

        # islands, bottoms aligned
        x = x0
        straps = []
        for island in row.islands:
            straps += self.island(x, active, island, row.kind)
            x += island.length + ISLAND_SPACE
        row.end = x - ISLAND_SPACE

        # straps to their tracks
        for centre, net, side, start in straps:
            track = row.tracks[(net, side)]
            end = track - 0.145 if side == "below" else track + 0.145
            self.rect("metal1", centre - 0.13, start, centre + 0.13, end)
            self.square("via1", centre, track, VIA)

        # tracks to the spines
        for (net, _), track in row.tracks.items():
            spine = self.spine_x[net]
            self.rect("metal2", spine - 0.15, track - TRACK / 2, row.end + 0.15, track + TRACK / 2)
            self.square("via2", spine, track, VIA)
            self.touch_spine(net, track)
        row.bottom = min(row.tracks.values()) - TRACK / 2
        return max(row.tracks.values())

    def tap_strip(self, x0, x1, y, kind, net):
        """A tie along y: N+ in the well for VDDA, P+ in the substrate for VSS, strapped on Metal1 and Metal2."""
        self.rect("active", x0, y - 0.15, x1, y + 0.15)
        if kind == "p":
            self.rect("psd", x0 - 0.18, y - 0.33, x1 + 0.18, y + 0.33)
        x = x0 + 0.07
        while x + CONTACT <= x1 - 0.07:
            self.rect("contact", x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)
            x += CONTACT + CONTACT_SPACE
        self.rect("metal1", x0, y - 0.13, x1, y + 0.13)
        x = x0 + 0.3
        while x + VIA <= x1 - 0.1:
            self.square("via1", x + VIA / 2, y, VIA)
            x += 2.0
        spine = self.spine_x[net]
        self.rect("metal2", spine - 0.15, y - TRACK / 2, x1, y + TRACK / 2)
        self.square("via2", spine, y, VIA)
        self.touch_spine(net, y)

    # capacitors through the kit's PCell

    def capacitor(self, x, y, side, top, bottom, level):
        """A cap_cmim with its lower-left MIM corner at (x, y); each plate reaches its spine on Metal4."""
        pcell = cap_cmim(side)
        self.cell.add(gdstk.Reference(pcell, (x, y)))

        # top plate: TopMetal1 tab to a TopVia1 beside the bottom plate
        tab_y = y + side / 2
        stack_x = x - 0.6 - 1.0 - 0.5
        self.rect("topmetal1", stack_x - 0.82, tab_y - 0.82, x + 1.0, tab_y + 0.82)
        self.square("topvia1", stack_x, tab_y, 0.42)
        self.square("metal5", stack_x, tab_y, 1.0)
        self.via_stack(stack_x, tab_y, top)

        # bottom plate: Metal5 tab down to its own level
        drop_x = x + 1.0 + level * 1.2
        drop_y = y - 0.6 - 1.5 - level * 1.0
        self.rect("metal5", drop_x - 0.5, drop_y - 0.5, drop_x + 0.5, y - 0.3)
        self.via_stack(drop_x, drop_y, bottom)

    def via_stack(self, x, y, net):
        """Metal5 down to a Metal4 run that ends on the net's spine."""
        for dx in (-0.21, 0.21):
            for dy in (-0.21, 0.21):
                self.square("via4", x + dx, y + dy, VIA)
        self.square("metal4", x, y, 0.8)
        spine = self.spine_x[net]
        self.rect("metal4", spine - 0.25, y - 0.25, x, y + 0.25)
        self.square("via3", spine, y, VIA)
        self.touch_spine(net, y)

    def spines(self):
        for net, (low, high) in self.spine_span.items():
            x = self.spine_x[net]
            self.rect("metal3", x - 0.15, low - 0.3, x + 0.15, high + 0.3)
            if net in PORTS:
                self.rect("metal3_pin", x - 0.15, high - 0.3, x + 0.15, high + 0.3)
                self.cell.add(gdstk.Label(net, (x, high), layer=LAYER["metal3_pin"][0],
                                          texttype=LAYER["metal3_pin"][1]))
            if net in INNER_LABELS:
                self.cell.add(gdstk.Label(net, (x, high), layer=LAYER["metal3_text"][0],
                                          texttype=LAYER["metal3_text"][1]))


CAP_CELLS = {}
PCELL_SCRIPT = """
import os, sys
import pya
kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib
side = os.environ["CAP_SIDE"]
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
cap = layout.create_cell("cmim", "SG13_dev", {"w": side + "u", "l": side + "u"})
top.insert(pya.CellInstArray(cap.cell_index(), pya.Trans()))
top.flatten(True)
keep = {(36, 0), (67, 0), (126, 0), (129, 0)}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) not in keep:
        top.shapes(index).clear()
layout.write(os.environ["CAP_OUT"])
"""


def cap_cmim(side):
    """The kit's cap_cmim of side x side um, drawn by KLayout once and kept under a cell of its own."""
    if side in CAP_CELLS:
        return CAP_CELLS[side]
    name = f"cap_cmim_{side:g}x{side:g}".replace(".", "p")
    target = OUT.parent / f"{name}.gds"
    # Give KLayout a temporary folder of its own: the kit's PCell library writes its preprocessed modules
    # under fixed names there, and two builds side by side would remove each other's files.
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "cap_cmim.py"
        script.write_text(PCELL_SCRIPT)
        environment = dict(os.environ, CAP_SIDE=f"{side:g}", CAP_OUT=str(target), TMPDIR=folder)
        done = subprocess.run(["klayout", "-b", "-r", str(script)], env=environment, capture_output=True, text=True)
    if done.returncode or not target.exists():
        sys.exit(f"KLayout could not draw the cap_cmim PCell of {side:g} um: {done.stdout}{done.stderr}")
    library = gdstk.read_gds(str(target))
    (top,) = library.top_level()
    cell = gdstk.Cell(name)
    cell.add(*top.flatten().polygons)
    CAP_CELLS[side] = cell
    return cell


def build():
    drawing = Drawing()
    x0 = 0.0
    drawing.spine_x = {net: x0 - 1.5 - (len(SPINES) - 1 - n) * PITCH for n, net in enumerate(SPINES)}

    # NMOS mirror between two substrate ties
    nmos_rows = [Row("n", [N_DUMMY, N_A, N_B, N_DUMMY, N_FEEDBACK], NMOS_BELOW, NMOS_ABOVE),
                 Row("n", [N_DUMMY, N_B, N_A, N_DUMMY], NMOS_BELOW, NMOS_ABOVE)]
    pmos_rows = [Row("p", [REF_DUMMY, REF_A, REF_B, REF_B, REF_A, REF_B, REF_A, REF_A, REF_B, REF_DUMMY, *FEEDBACK],
                     PMOS_BELOW, PMOS_ABOVE),
                 Row("p", [COLUMN_DUMMY, *COLUMN_OUTER, COLUMN_DUMMY], PMOS_BELOW, PMOS_ABOVE),
                 Row("p", [COLUMN_DUMMY, *COLUMN_MIDDLE, COLUMN_DUMMY], PMOS_BELOW, PMOS_ABOVE),
                 Row("p", [COLUMN_DUMMY, *COLUMN_OUTER, COLUMN_DUMMY], PMOS_BELOW, PMOS_ABOVE)]
    width = max(sum(island.length + ISLAND_SPACE for island in row.islands) for row in nmos_rows + pmos_rows)

    # substrate tie, NMOS rows, tie
    y = 0.0
    drawing.tap_strip(x0, x0 + width, y, "p", "VSS")
    y += 1.0
    for row in nmos_rows:
        y = drawing.row(row, x0 + 0.5, y) + 1.2
    drawing.tap_strip(x0, x0 + width, y, "p", "VSS")

    # well, its ties, PMOS rows
    well_bottom = y + 1.0
    y = well_bottom + 1.0
    drawing.tap_strip(x0, x0 + width, y, "n", "VDDA")
    y += 1.0
    for row in pmos_rows:
        y = drawing.row(row, x0 + 0.5, y) + 1.2
    drawing.tap_strip(x0, x0 + width, y, "n", "VDDA")
    well_top = y + 1.0
    drawing.rect("nwell", x0 - 0.8, well_bottom, x0 + width + 0.8, well_top)

    # damping capacitors above the well
    x = x0 + 4.0
    bottom = well_top + 6.0
    for level, (top, bottom_net, side) in enumerate(CAPACITORS):
        drawing.capacitor(x, bottom, side, top, bottom_net, level)
        x += side + 6.0

    drawing.spines()
    library = gdstk.Library("mirror_core", unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *CAP_CELLS.values())
    return library


def main():
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library = build()
    library.write_gds(str(OUT))
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"wrote {OUT.relative_to(ROOT)}: {x1 - x0:.1f} um by {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
