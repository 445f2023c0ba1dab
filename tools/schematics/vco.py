import json
import sys
from pathlib import Path

from sheet import FET_PINS, HEADER, fet, instance, notice, port, text, write

SIZES = Path(__file__).with_name("vco.json")
RESISTOR = "res_high_po_0p35"
LENGTH = 0.15

VCO_PORTS = [("in", "vctrl"), ("in", "band[3]"), ("in", "band[2]"), ("in", "band[1]"), ("in", "band[0]"),
             ("in", "en"), ("out", "out"), ("inout", "vdd"), ("inout", "vss")]
OUTBUF_PORTS = [("in", "in"), ("out", "clk_div"), ("out", "clk_out"), ("inout", "vdd"), ("inout", "vss")]

RING = ["out", "ring1", "ring2", "out"]

# name, input, output, pfet reason, nfet reason
OUTBUF_STAGES = [
    ("in", "in", "mid1", "small gate load on the ring", "sets the duty: trip point near vdd/2"),
    ("mid", "mid1", "mid2", "fanout of three", "fanout of three"),
    ("div", "mid2", "clk_div", "drives the tspc clock", "drives the tspc clock"),
    ("pre", "mid2", "drive", "predriver", "predriver"),
    ("out", "drive", "clk_out", "200 fF at 960 MHz", "200 fF at 960 MHz"),
]


def number(value):
    return f"{value:g}"


def fingers(width):
    return 1 if width <= 4 else 2


class Drawing:
    def __init__(self, x, y):
        self.lines = HEADER + [notice(__file__, x, y)]
        self.labels = 0

    def label(self, x, y, net, right):
        self.labels += 1
        self.lines.append(instance("devices/lab_pin.sym", x, y, f"name=l{self.labels} lab={net}", flip=int(right)))

    def ports(self, spec, x, y):
        for index, (direction, net) in enumerate(spec):
            self.lines.append(port(direction, x, y + 30 * index, index + 1, net))

    def title(self, body, x, y, size=0.3):
        self.lines.append(text(body, x, y, size))

    def mos(self, x, y, name, model, drain, gate, source, size, reason):
        kind = model[0]
        self.lines.append(fet(model, x, y, name, number(size["W"]), number(size["L"]), size["nf"]))
        body = "vdd" if kind == "p" else "vss"
        for pin, net in (("d", drain), ("s", source), ("g", gate), ("b", body)):
            dx, dy = FET_PINS[kind][pin]
            self.label(x + dx, y + dy, net, right=dx > 0)
        self.lines.append(text(reason, x + 60, y - 20, 0.25))

    def res(self, x, y, name, plus, minus, length, reason):
        self.lines.append(instance(
            f"sky130_fd_pr/{RESISTOR}.sym", x, y,
            f"name={name}\nL={number(length)}\nmodel={RESISTOR}\nspiceprefix=X\nmult=1"))
        self.label(x, y - 30, plus, right=True)
        self.label(x, y + 30, minus, right=True)
        self.label(x - 20, y, "vss", right=False)
        self.lines.append(text(reason, x + 40, y - 20, 0.25))

    def cap(self, x, y, name, top, bottom, side, reason):
        self.lines.append(instance(
            "sky130_fd_pr/cap_mim_m3_1.sym", x, y,
            f"name={name} model=cap_mim_m3_1 W={number(side)} L={number(side)} MF=1 spiceprefix=X"))
        self.label(x, y - 30, top, right=True)
        self.label(x, y + 30, bottom, right=True)
        self.lines.append(text(reason, x + 40, y - 20, 0.25))


def reference(drawing, core):
    drawing.title("reference current: fixed floor through rfloor plus vctrl through mtune", 0, -950)
    drawing.mos(0, -800, "Mpark", "pfet_01v8", "pbias", "en", "vdd", core["Mpark"], "holds pbias at vdd when off")
    drawing.mos(0, -650, "Mref", "pfet_01v8_lvt", "pbias", "pbias", "vdd", core["Mref"],
                "mirror input, 2x lmin for flicker")
    drawing.res(0, -480, "Rfloor", "pbias", "tail", core["Rfloor"]["L"], "floor current, runs with vctrl at 0")
    drawing.mos(350, -480, "Mtune", "nfet_01v8_lvt", "pbias", "vctrl", "vtune", core["Mtune"],
                "v-to-i, small gate load on vctrl")
    drawing.res(350, -330, "Rtune", "vtune", "tail", core["Rtune"]["L"], "degeneration sets kvco")
    drawing.mos(0, -330, "Men", "nfet_01v8", "tail", "en", "vss", core["Men"], "cuts the reference when off")
    drawing.mos(0, -180, "Mcopy", "pfet_01v8_lvt", "nbias", "pbias", "vdd", core["Mcopy"],
                "copies reference to nmos side")
    drawing.mos(0, -30, "Mnref", "nfet_01v8_lvt", "nbias", "nbias", "vss", core["Mnref"], "nmos mirror input, 2x lmin")
    drawing.mos(350, -30, "Mstop", "pfet_01v8", "out", "en", "vdd", core["Mstop"], "parks out high when off")


def ring(drawing, core):
    drawing.title("ring: stage k drives ring(k+1), out closes the loop", 800, -950)
    for stage in range(1, 4):
        x = 400 + 400 * stage
        node_in, node_out = RING[stage - 1], RING[stage]
        drawing.mos(x, -800, f"Mstarvep{stage}", "pfet_01v8_lvt", f"top{stage}", "pbias", "vdd", core["Mstarvep"],
                    "5x mirror, 2x lmin for flicker")
        drawing.mos(x, -650, f"Mup{stage}", "pfet_01v8_lvt", node_out, node_in, f"top{stage}", core["Mup"],
                    "switch, min length for speed")
        drawing.mos(x, -500, f"Mdown{stage}", "nfet_01v8_lvt", node_out, node_in, f"bottom{stage}", core["Mdown"],
                    "switch, min length for speed")
        drawing.mos(x, -350, f"Mstarven{stage}", "nfet_01v8_lvt", f"bottom{stage}", "nbias", "vss", core["Mstarven"],
                    "5x mirror, 2x lmin for flicker")


def band_inverters(drawing, core):
    drawing.title("band complement: a segment is in when its bits are low", 800, -200)
    for bit in range(4):
        x = 800 + 300 * bit
        drawing.mos(x, -100, f"Mbandp{bit}", "pfet_01v8", f"bandb{bit}", f"band[{bit}]", "vdd", core["Mbandp"],
                    "inverter, static")
        drawing.mos(x, 50, f"Mbandn{bit}", "nfet_01v8", f"bandb{bit}", f"band[{bit}]", "vss", core["Mbandn"],
                    "inverter, static")


def bank(drawing, net, segments, tie, y):
    drawing.title(f"bank on {net}", 0, y - 120)
    for column, segment in enumerate(segments):
        x = 300 * column
        bits = segment["bits"]
        if not bits:
            drawing.cap(x, y, f"C{net}_fixed", net, "vss", segment["side"], "fixed load, sets band 15")
            continue

        # a segment's switch sits in series with the switch of the segment one bit shorter
        bottom = f"{net}_b{bits}"
        parent = f"{net}_b{bits[:-1]}" if len(bits) > 1 else "vss"
        names = " and ".join(f"bit {bit}" for bit in bits)
        drawing.cap(x, y, f"C{net}_{bits}", net, bottom, segment["side"], f"{names}, {segment['fF']:.1f} fF")
        width = segment["switch"]
        switch = {"W": width, "L": LENGTH, "nf": fingers(width)}
        reason = "ron*c near 10 ps" if len(bits) == 1 else f"and with bit {bits[-2]} switch"
        drawing.mos(x - 20, y + 120, f"Msw{net}_{bits}", "nfet_01v8_lvt", bottom, f"bandb{bits[-1]}", parent, switch,
                    reason)
        drawing.mos(x - 20, y + 260, f"Mtie{net}_{bits}", "nfet_01v8", net, f"band[{bits[-1]}]", bottom, tie,
                    "holds an open plate at its node")


def vco(sizes):
    drawing = Drawing(-300, -1050)
    drawing.title("three-stage current-starved ring, graded mim bank decoded from band[3:0]", -300, -1000, 0.4)
    drawing.ports(VCO_PORTS, -300, -900)
    core = sizes["core"]
    reference(drawing, core)
    ring(drawing, core)
    band_inverters(drawing, core)
    for row, (net, segments) in enumerate(sizes["bank"].items()):
        bank(drawing, net, segments, core["Mtie"], 300 + 500 * row)
    return drawing.lines


def outbuf(widths):
    drawing = Drawing(-300, -550)
    drawing.title("restores the ring swing: one small input stage, then a divider branch and a tapered output branch",
                  -300, -500, 0.4)
    drawing.ports(OUTBUF_PORTS, -300, -400)
    for column, (name, node_in, node_out, pfet_reason, nfet_reason) in enumerate(OUTBUF_STAGES):
        x = 300 * column
        for kind, y, reason in (("p", -250, pfet_reason), ("n", -100, nfet_reason)):
            width = widths[f"M{name}{kind}"]
            size = {"W": width, "L": LENGTH, "nf": fingers(width)}
            drawing.mos(x, y, f"M{name}{kind}", f"{kind}fet_01v8", node_out, node_in, "vdd" if kind == "p" else "vss",
                        size, reason)
    return drawing.lines


def main():
    out = Path(sys.argv[1])
    sizes = json.loads(SIZES.read_text())
    write(out / "vco.sch", vco(sizes))
    write(out / "outbuf.sch", outbuf(sizes["outbuf"]))


if __name__ == "__main__":
    main()
