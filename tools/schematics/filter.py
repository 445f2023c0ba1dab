import sys
from pathlib import Path

from sheet import Sheet, instance, write

# res_high_po_0p35 length and mim sides in um
ZERO_RESISTOR = 19.2
MAIN_CAP_SIDE = 30
MAIN_CAP_CELLS = 17
POLE_CAP_SIDE = 20.3


class FilterSheet(Sheet):
    def cap_array(self, top, bottom, side, cells, reason):
        x, y = self.place()
        self.count["C"] += 1
        self.lines.append(instance(
            "sky130_fd_pr/cap_mim_m3_1.sym", x, y,
            f"name=C{self.count['C']} model=cap_mim_m3_1 W={side} L={side} MF={cells} spiceprefix=X"))
        self.label(x, y - 30, top, right=True)
        self.label(x, y + 30, bottom, right=True)
        self.reason(x, y, reason)


def filter_cell():
    sheet = FilterSheet(__file__, columns=4)
    sheet.group("loop filter: r in series with c1, c2 across")
    sheet.res("vctrl", "mid", "vss", ZERO_RESISTOR, "20 k: zero at 0.26 mhz")
    sheet.cap_array("mid", "vss", MAIN_CAP_SIDE, MAIN_CAP_CELLS, "31 pf in 17 cells")
    sheet.cap("vctrl", "vss", POLE_CAP_SIDE, POLE_CAP_SIDE, "0.84 pf: pole at 9.7 mhz")

    sheet.group("preset switches to vpre")
    sheet.mos("n", "mid", "preset", "vpre", "vss", 100, 0.15, "wide: gate drive only 0.8 v", fingers=10)
    sheet.mos("n", "vctrl", "preset", "vpre", "vss", 10, 0.15, "charges c2 only", fingers=2)

    for net, direction in (("vctrl", "inout"), ("vpre", "inout"), ("preset", "in"), ("vss", "inout")):
        sheet.port(net, direction)
    return sheet


def main():
    sheet = filter_cell()
    write(Path(sys.argv[1]) / "filter.sch", sheet.schematic())
    print(f"filter: {sheet.mosfets} mosfets")


if __name__ == "__main__":
    main()
