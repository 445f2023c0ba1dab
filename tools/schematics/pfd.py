import sys
from pathlib import Path

from sheet import Sheet, instance, write

LENGTH = 0.15

# window rc: res_high_po_0p35 length and mim side in um
WINDOW_RESISTOR = 38
LATE_CAP_SIDE = 9
EARLY_CAP_SIDE = 8.85

# kit cell pin offsets from the instance origin
DFRTP_PINS = {"CLK": (-90, -20), "D": (-90, 0), "RESET_B": (-90, 20), "Q": (90, -20)}
NAND2_PINS = {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)}


class PfdSheet(Sheet):
    def fet(self, name, kind, drain, gate, source, width, reason, length=LENGTH):
        # Names are given rather than counted because M45 to M49 sit out of order
        # and the design note cites them.
        self.count["M"] = int(name[1:]) - 1
        self.mos(kind, drain, gate, source, "vdd" if kind == "p" else "vss", width, length, reason)

    def inverter(self, names, a, y, pfet_width, nfet_width, reason):
        self.fet(names[0], "p", y, a, "vdd", pfet_width, reason)
        self.fet(names[1], "n", y, a, "vss", nfet_width, reason)

    def pass_gate(self, names, a, y, width, reason):
        self.fet(names[0], "p", y, "vss", a, width, reason)
        self.fet(names[1], "n", y, "vdd", a, width, reason)

    def kit_cell(self, cell, pins, nets, reason, transistors):
        x, y = self.place()
        self.count["x"] += 1
        self.mosfets += transistors
        self.lines.append(instance(f"sky130_stdcells/{cell}.sym", x, y,
                                   f"name=x{self.count['x']} VGND=vss VNB=vss VPB=vdd VPWR=vdd"))
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net, right=dx > 0)
        self.reason(x, y + 30, reason)


def pfd():
    sheet = PfdSheet(__file__, columns=8)
    sheet.group("detector: kit flops reset through a nand of the driver outputs")
    sheet.kit_cell("dfrtp_1", DFRTP_PINS, dict(CLK="ref", D="vdd", RESET_B="rstb", Q="qu"),
                   "up flop, d tied high", 28)
    sheet.kit_cell("dfrtp_1", DFRTP_PINS, dict(CLK="fb", D="vdd", RESET_B="rstb", Q="qd"),
                   "dn flop, d tied high", 28)
    sheet.kit_cell("nand2_1", NAND2_PINS, dict(A="up", B="dn", Y="rstb"), "reset from driver outputs", 4)

    sheet.group("up and upb drivers")
    sheet.inverter(("M1", "M2"), "qu", "ua", 1, 0.5, "first stage of up")
    sheet.inverter(("M3", "M4"), "ua", "up", 1, 0.5, "sized to align with upb")
    sheet.pass_gate(("M5", "M6"), "qu", "uc", 0.5, "pass gate matches one stage")
    sheet.inverter(("M7", "M8"), "uc", "upb", 3, 1.5, "drives two pump switches")

    sheet.group("dn and dnb drivers")
    sheet.inverter(("M9", "M10"), "qd", "da", 2, 1, "first stage of dn")
    sheet.inverter(("M11", "M12"), "da", "dn", 3, 1.5, "drives pump switches and rc")
    sheet.pass_gate(("M13", "M14"), "qd", "dc", 1, "pass gate matches one stage")
    sheet.inverter(("M15", "M16"), "dc", "dnb", 2, 1, "sized to align with dn")

    sheet.group("late window: ref delayed, samples up and not dn")
    sheet.res("ref", "rl", "vss", WINDOW_RESISTOR, "window delay on ref")
    sheet.cap("rl", "vss", LATE_CAP_SIDE, LATE_CAP_SIDE, "sets late window 2.8 ns")
    sheet.inverter(("M47", "M48"), "ref", "refb", 1, 0.5, "min inverter")
    sheet.fet("M49", "n", "rl", "refb", "vss", 1, "empties c1 while ref is low")
    sheet.fet("M17", "p", "lx", "rl", "vdd", 0.42, "weak: threshold near nfet vt", length=1)
    sheet.fet("M18", "n", "lx", "rl", "vss", 4, "threshold tracks the rc")
    sheet.inverter(("M19", "M20"), "lx", "ck", 1, 0.5, "sharpens the clock")
    sheet.fet("M21", "p", "la", "ck", "vdd", 3, "wide: short setup when cold")
    sheet.fet("M22", "p", "l1", "up", "la", 2, "nand of up, dnb")
    sheet.fet("M23", "p", "l1", "dnb", "la", 2, "nand of up, dnb")
    sheet.fet("M24", "n", "l1", "up", "lb", 1, "nand of up, dnb")
    sheet.fet("M25", "n", "lb", "dnb", "vss", 1, "nand of up, dnb")
    sheet.fet("M26", "p", "l2", "ck", "vdd", 0.5, "precharge while ck low")
    sheet.fet("M27", "n", "l2", "l1", "lc", 1, "evaluates on ck rise")
    sheet.fet("M28", "n", "lc", "ck", "vss", 1, "evaluates on ck rise")
    sheet.fet("M29", "p", "lateb", "l2", "vdd", 1, "output latch")
    sheet.fet("M45", "n", "lateb", "ck", "ld", 1, "output latch")
    sheet.fet("M46", "n", "ld", "l2", "vss", 1, "output latch")

    sheet.group("early window: dn delayed, sampled on up, which cancels the flop delay")
    sheet.res("dn", "dr", "vss", WINDOW_RESISTOR, "window delay on dn")
    sheet.cap("dr", "vss", EARLY_CAP_SIDE, EARLY_CAP_SIDE, "sets early window 2.8 ns")
    sheet.fet("M30", "p", "ea", "dr", "vdd", 0.42, "weak: threshold near nfet vt", length=0.5)
    sheet.fet("M31", "p", "e1", "up", "ea", 0.42, "input latch, open while up low", length=0.5)
    sheet.fet("M32", "n", "e1", "dr", "vss", 4, "threshold tracks the rc")
    sheet.fet("M33", "p", "e2", "up", "vdd", 0.5, "precharge while up low")
    sheet.fet("M34", "n", "e2", "e1", "eb", 1, "evaluates on up rise")
    sheet.fet("M35", "n", "eb", "up", "vss", 1, "evaluates on up rise")
    sheet.fet("M36", "p", "earlyb", "e2", "vdd", 1, "output latch")
    sheet.fet("M37", "n", "earlyb", "up", "ec", 1, "output latch")
    sheet.fet("M38", "n", "ec", "e2", "vss", 1, "output latch")

    sheet.group("flags")
    sheet.inverter(("M39", "M40"), "lateb", "late", 1, 0.5, "late flag")
    sheet.fet("M41", "p", "outside", "lateb", "vdd", 1, "either flag")
    sheet.fet("M42", "p", "outside", "earlyb", "vdd", 1, "either flag")
    sheet.fet("M43", "n", "outside", "lateb", "oa", 1, "either flag")
    sheet.fet("M44", "n", "oa", "earlyb", "vss", 1, "either flag")

    for net, direction in (("ref", "in"), ("fb", "in"), ("up", "out"), ("upb", "out"), ("dn", "out"),
                           ("dnb", "out"), ("outside", "out"), ("late", "out"), ("vdd", "inout"),
                           ("vss", "inout")):
        sheet.port(net, direction)
    return sheet


def main():
    sheet = pfd()
    write(Path(sys.argv[1]) / "pfd.sch", sheet.schematic())
    print(f"pfd: {sheet.mosfets} mosfets")


if __name__ == "__main__":
    main()
