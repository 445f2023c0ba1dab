import sys
from pathlib import Path

from sheet import Sheet, box_symbol, write

LENGTH = 0.15
NFET_WIDTH = 0.42
PFET_WIDTH = 0.84

INPUT_WIDTH = 32
INPUT_LENGTH = 1.5
INPUT_FINGERS = 4
SINK_WIDTH = 16
SINK_LENGTH = 16
SINK_FINGERS = 4
CAP_SIDE = 31.6


def inverter(sheet, a, y, wn=NFET_WIDTH, wp=PFET_WIDTH, reason="logic inverter"):
    sheet.mos("p", y, a, "vdd", "vdd", wp, LENGTH, reason)
    sheet.mos("n", y, a, "vss", "vss", wn, LENGTH, reason)


def nand2(sheet, a, b, y, reason):
    sheet.mos("p", y, a, "vdd", "vdd", PFET_WIDTH, LENGTH, reason)
    sheet.mos("p", y, b, "vdd", "vdd", PFET_WIDTH, LENGTH, reason)
    sheet.mos("n", y, a, f"{y}_n", "vss", NFET_WIDTH * 2, LENGTH, reason)
    sheet.mos("n", f"{y}_n", b, "vss", "vss", NFET_WIDTH * 2, LENGTH, reason)


def flop():
    sheet = Sheet(__file__, columns=4)
    sheet.group("master, transparent while clk is low")
    sheet.mos("p", "mp", "d", "vdd", "vdd", PFET_WIDTH, LENGTH, "c2mos master")
    sheet.mos("p", "m", "clk", "mp", "vdd", PFET_WIDTH, LENGTH, "c2mos master")
    sheet.mos("n", "m", "clkb", "mn", "vss", NFET_WIDTH, LENGTH, "c2mos master")
    sheet.mos("n", "mn", "d", "vss", "vss", NFET_WIDTH, LENGTH, "c2mos master")

    sheet.group("slave, transparent while clk is high")
    sheet.mos("p", "sp", "m", "vdd", "vdd", PFET_WIDTH, LENGTH, "c2mos slave")
    sheet.mos("p", "q", "clkb", "sp", "vdd", PFET_WIDTH, LENGTH, "c2mos slave")
    sheet.mos("n", "q", "clk", "sn", "vss", NFET_WIDTH, LENGTH, "c2mos slave")
    sheet.mos("n", "sn", "m", "vss", "vss", NFET_WIDTH, LENGTH, "c2mos slave")

    sheet.group("reset")
    sheet.mos("n", "q", "reset", "vss", "vss", 1, LENGTH, "beats the series slave pfets")

    inputs = [("d", "in"), ("clk", "in"), ("clkb", "in"), ("reset", "in"), ("vdd", "inout"), ("vss", "inout")]
    outputs = [("q", "out")]
    for net, direction in inputs + outputs:
        sheet.port(net, direction)
    return sheet, *box_symbol(inputs, outputs)


def comparator():
    sheet = Sheet(__file__, columns=4)
    sheet.group("strongarm latch, fires while ref and compare are both high")
    sheet.mos("n", "p1", "inp", "tail", "vss", INPUT_WIDTH, INPUT_LENGTH, "large pair for a 1 mV offset",
              fingers=INPUT_FINGERS)
    sheet.mos("n", "p2", "inn", "tail", "vss", INPUT_WIDTH, INPUT_LENGTH, "large pair for a 1 mV offset",
              fingers=INPUT_FINGERS)
    sheet.mos("n", "tail", "compare", "tail2", "vss", 4, LENGTH, "tail gated by compare")
    sheet.mos("n", "tail2", "ref", "vss", "vss", 4, LENGTH, "tail fired by ref")
    sheet.mos("n", "o1", "o2", "p1", "vss", 8, 1, "latch pair, sized for offset", fingers=2)
    sheet.mos("n", "o2", "o1", "p2", "vss", 8, 1, "latch pair, sized for offset", fingers=2)
    sheet.mos("p", "o1", "o2", "vdd", "vdd", 4, 1, "latch pair, sized for offset", fingers=2)
    sheet.mos("p", "o2", "o1", "vdd", "vdd", 4, 1, "latch pair, sized for offset", fingers=2)
    sheet.mos("p", "o1", "ref", "vdd", "vdd", 1, LENGTH, "precharge while ref low")
    sheet.mos("p", "o1", "compare", "vdd", "vdd", 1, LENGTH, "precharge while compare low")
    sheet.mos("p", "o2", "ref", "vdd", "vdd", 1, LENGTH, "precharge while ref low")
    sheet.mos("p", "o2", "compare", "vdd", "vdd", 1, LENGTH, "precharge while compare low")

    sheet.group("output buffers: equal loads, low threshold")
    sheet.mos("p", "set", "o1", "vdd", "vdd", 0.42, LENGTH, "weak pull-up, low threshold")
    sheet.mos("n", "set", "o1", "vss", "vss", 1, LENGTH, "strong pull-down, low threshold")
    sheet.mos("p", "clear", "o2", "vdd", "vdd", 0.42, LENGTH, "weak pull-up, low threshold")
    sheet.mos("n", "clear", "o2", "vss", "vss", 1, LENGTH, "strong pull-down, low threshold")

    sheet.group("decision held until reset")
    nor3 = "nor3 of clear, reset, held"
    sheet.mos("p", "faster_p1", "clear", "vdd", "vdd", PFET_WIDTH * 2, LENGTH, nor3)
    sheet.mos("p", "faster_p2", "reset", "faster_p1", "vdd", PFET_WIDTH * 2, LENGTH, nor3)
    sheet.mos("p", "faster", "held", "faster_p2", "vdd", PFET_WIDTH * 2, LENGTH, nor3)
    sheet.mos("n", "faster", "clear", "vss", "vss", NFET_WIDTH, LENGTH, nor3)
    sheet.mos("n", "faster", "reset", "vss", "vss", NFET_WIDTH, LENGTH, nor3)
    sheet.mos("n", "faster", "held", "vss", "vss", NFET_WIDTH, LENGTH, nor3)
    nor2 = "nor2 of set, faster"
    sheet.mos("p", "held_p", "set", "vdd", "vdd", PFET_WIDTH * 2, LENGTH, nor2)
    sheet.mos("p", "held", "faster", "held_p", "vdd", PFET_WIDTH * 2, LENGTH, nor2)
    sheet.mos("n", "held", "set", "vss", "vss", NFET_WIDTH, LENGTH, nor2)
    sheet.mos("n", "held", "faster", "vss", "vss", NFET_WIDTH, LENGTH, nor2)

    inputs = [("inp", "in"), ("inn", "in"), ("ref", "in"), ("compare", "in"), ("reset", "in"),
              ("vdd", "inout"), ("vss", "inout")]
    outputs = [("faster", "out")]
    for net, direction in inputs + outputs:
        sheet.port(net, direction)
    return sheet, *box_symbol(inputs, outputs)


def tvc(flop_pins, comparator_pins):
    sheet = Sheet(__file__, columns=6)
    sheet.group("control")
    inverter(sheet, "reset", "resetb", reason="precharge gate drive")
    inverter(sheet, "ref", "refb", wn=0.84, wp=1.68, reason="c2mos clock, 3 flops")
    inverter(sheet, "div", "divb", wn=0.84, wp=1.68, reason="c2mos clock, 3 flops")

    sheet.group("release flop and reference counter")
    for d, q in (("start", "release"), ("release", "ref1"), ("ref1", "ref2")):
        sheet.sub("tvc_flop", flop_pins, dict(d=d, clk="ref", clkb="refb", reset="reset", vdd="vdd", vss="vss", q=q),
                  "c2mos flop, 9 fets", 9)

    sheet.group("divided counter, first stage takes the release")
    for d, q in (("release", "div0"), ("div0", "div1"), ("div1", "done")):
        sheet.sub("tvc_flop", flop_pins, dict(d=d, clk="div", clkb="divb", reset="reset", vdd="vdd", vss="vss", q=q),
                  "c2mos flop, 9 fets", 9)

    sheet.group("windows: first stage high and third stage low")
    for first, third, side in (("release", "ref2", "ref"), ("div0", "done", "div")):
        inverter(sheet, third, f"{third}_b", reason="window end")
        nand2(sheet, first, f"{third}_b", f"dump_{side}", reason="steers the sink to vdd")
        inverter(sheet, f"dump_{side}", f"charge_{side}", reason="steers to the capacitor")

    sheet.group("dummy loads: release also drives the divided counter, done also leaves the cell")
    sheet.mos("p", "spare_div0", "div0", "vdd", "vdd", PFET_WIDTH, LENGTH, "matches release's extra flop input")
    sheet.mos("n", "spare_div0", "div0", "vss", "vss", NFET_WIDTH, LENGTH, "matches release's extra flop input")
    sheet.mos("p", "spare_ref2", "ref2", "vdd", "vdd", 0.64, LENGTH, "matches a kit buffer on done")
    sheet.mos("n", "spare_ref2", "ref2", "vss", "vss", NFET_WIDTH, LENGTH, "matches a kit buffer on done")

    sheet.group("current sinks: 10 uA in, 8 uA mirrored, 32 uA out of each capacitor")
    sheet.mos("p", "ibias", "ibias", "vdd", "vdd", 20, 1, "diode for the bias cell's 10 uA", fingers=5)
    sheet.mos("p", "nbias", "ibias", "vdd", "vdd", 16, 1, "8 uA copy", fingers=4)
    sheet.mos("n", "nbias", "nbias", "vss", "vss", SINK_WIDTH / SINK_FINGERS, SINK_LENGTH, "one sink unit, 8 uA")
    sheet.mos("n", "sink_ref", "nbias", "vss", "vss", SINK_WIDTH, SINK_LENGTH, "32 uA, 256 um2 for 0.1% match",
              fingers=SINK_FINGERS)
    sheet.mos("n", "sink_div", "nbias", "vss", "vss", SINK_WIDTH, SINK_LENGTH, "32 uA, 256 um2 for 0.1% match",
              fingers=SINK_FINGERS)

    sheet.group("steering: the sinks never stop, a window only changes their direction")
    sheet.mos("n", "cap_ref", "charge_ref", "sink_ref", "vss", 2, LENGTH, "steering switch")
    sheet.mos("n", "vdd", "dump_ref", "sink_ref", "vss", 2, LENGTH, "steering switch, dumps to vdd")
    sheet.mos("n", "cap_div", "charge_div", "sink_div", "vss", 2, LENGTH, "steering switch")
    sheet.mos("n", "vdd", "dump_div", "sink_div", "vss", 2, LENGTH, "steering switch, dumps to vdd")
    sheet.mos("p", "cap_ref", "resetb", "vdd", "vdd", 4, LENGTH, "precharge, 3 ns into 2 pF")
    sheet.mos("p", "cap_div", "resetb", "vdd", "vdd", 4, LENGTH, "precharge, 3 ns into 2 pF")
    sheet.cap("cap_ref", "vss", CAP_SIDE, CAP_SIDE, "2 pF: 0.8 V in 50 ns at 32 uA")
    sheet.cap("cap_div", "vss", CAP_SIDE, CAP_SIDE, "2 pF: 0.8 V in 50 ns at 32 uA")

    sheet.group("comparator")
    sheet.sub("tvc_comparator", comparator_pins,
              dict(inp="cap_div", inn="cap_ref", ref="ref", compare="compare", reset="reset",
                   vdd="vdd", vss="vss", faster="faster"), "strongarm and hold latch, 26 fets", 26)

    for net, direction in (("ref", "in"), ("div", "in"), ("start", "in"), ("reset", "in"), ("compare", "in"),
                           ("faster", "out"), ("done", "out"), ("ibias", "inout"), ("vdd", "inout"),
                           ("vss", "inout")):
        sheet.port(net, direction)
    return sheet


def main():
    out = Path(sys.argv[1])
    flop_sheet, flop_symbol, flop_pins = flop()
    comparator_sheet, comparator_symbol, comparator_pins = comparator()
    top = tvc(flop_pins, comparator_pins)
    write(out / "tvc_flop.sch", flop_sheet.schematic())
    write(out / "tvc_flop.sym", flop_symbol)
    write(out / "tvc_comparator.sch", comparator_sheet.schematic())
    write(out / "tvc_comparator.sym", comparator_symbol)
    write(out / "tvc.sch", top.schematic())
    print(f"tvc: {top.mosfets} mosfets (flop {flop_sheet.mosfets}, comparator {comparator_sheet.mosfets})")


if __name__ == "__main__":
    main()
