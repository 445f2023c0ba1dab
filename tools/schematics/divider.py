import json
import sys
from pathlib import Path

from sheet import FET_PINS, HEADER, SYMBOL_HEADER, fet, instance, notice, port, text, write

SIZES = Path(__file__).with_name("divider.json")
NFET = "nfet_01v8"
PFET = "pfet_01v8"
LENGTH = 0.15

CELL_PORTS = [("in", "c"), ("in", "mi"), ("in", "p"), ("out", "qa"), ("out", "mo"), ("inout", "vdd"), ("inout", "vss")]
TOP_PORTS = [("in", "clk"), ("in", "p[3]"), ("in", "p[2]"), ("in", "p[1]"), ("in", "p[0]"), ("out", "out"),
             ("inout", "vdd"), ("inout", "vss")]

# instance, c, mi, p, qa, mo, reason
CHAIN = [
    ("x0", "clk", "mo1", "p[0]", "c1", "mo0", "full rate, sized for 1.3 GHz at slow"),
    ("x1", "c1", "mo2", "p[1]", "c2", "mo1", "same cell, half rate"),
    ("x2", "c2", "mo3", "p[2]", "c3", "mo2", "same cell"),
    ("x3", "c3", "vdd", "p[3]", "q3", "mo3", "mi tied high, out taken from its qa"),
]


def width_text(width):
    return f"{width:.2f}".rstrip("0").rstrip(".")


def flop_a(nfet, width):
    return [
        ("M1", PFET, "a1", "qa", "vdd", width["stack_pfet"], "three-high stack, 1.5 um"),
        ("M2", PFET, "a2", "mo", "a1", width["stack_pfet"], "swallow term of the stack"),
        ("M3", PFET, "a2", "p", "a1", width["stack_pfet"], "swallow term of the stack"),
        ("M4", PFET, "xa", "c", "a2", width["stack_pfet"], "clock next to xa, no charge sharing"),
        ("M5", nfet, "xa", "qa", "vss", width["toggle_nfet"], "toggle pull-down"),
        ("M6", nfet, "xa", "mo", "a3", width["swallow_nfet"], "swallow pull-down, series pair"),
        ("M7", nfet, "a3", "p", "vss", width["swallow_nfet"], "swallow pull-down, series pair"),
        ("M8", PFET, "ya", "c", "vdd", width["precharge_pfet"], "precharge, half period to charge"),
        ("M9", nfet, "ya", "xa", "foot", width["evaluate_nfet"], "evaluate through shared foot"),
        ("M10", nfet, "foot", "c", "vss", width["foot_nfet"], "foot shared by both flops"),
        ("M11", PFET, "qa", "ya", "vdd", width["qa_pfet"], "drives next cell clock, 7 gates"),
        ("M12", nfet, "qa", "ya", "a4", width["qa_nfet"], "drives next cell clock, 7 gates"),
        ("M13", nfet, "a4", "c", "vss", width["qa_nfet"], "drives next cell clock, 7 gates"),
    ]


def flop_b(nfet, width):
    return [
        ("M14", PFET, "b1", "mi", "vdd", width["nand_pfet"], "nand pull-up"),
        ("M15", PFET, "b1", "qa", "vdd", width["nand_pfet"], "nand pull-up"),
        ("M16", PFET, "xb", "c", "b1", width["nand_pfet"], "clock next to xb, no charge sharing"),
        ("M17", nfet, "xb", "mi", "b2", width["nand_nfet"], "nand pull-down, series pair"),
        ("M18", nfet, "b2", "qa", "vss", width["nand_nfet"], "nand pull-down, series pair"),
        ("M19", PFET, "yb", "c", "vdd", width["precharge_pfet"], "precharge, half period to charge"),
        ("M20", nfet, "yb", "xb", "foot", width["evaluate_nfet"], "evaluate through shared foot"),
        ("M21", PFET, "mob", "yb", "vdd", width["mob_pfet"], "light load, inverter only"),
        ("M22", nfet, "mob", "yb", "b3", width["mob_nfet"], "small, limits the clock-edge dip"),
        ("M23", nfet, "b3", "c", "vss", width["mob_nfet"], "small, limits the clock-edge dip"),
        ("M24", PFET, "mo", "mob", "vdd", width["restore_pfet"], "restores mo, 4 gates"),
        ("M25", nfet, "mo", "mob", "vss", width["restore_nfet"], "restores mo, 4 gates"),
    ]


def output_stage(width):
    return [
        ("M1", PFET, "outb", "q3", "vdd", width["output_inverter_pfet"], "fan-out of 3 to the output inverter"),
        ("M2", NFET, "outb", "q3", "vss", width["output_inverter_nfet"], "fan-out of 3 to the output inverter"),
        ("M3", PFET, "out", "outb", "vdd", width["output_driver_pfet"], "0.1 ns rise into about 25 fF"),
        ("M4", NFET, "out", "outb", "vss", width["output_driver_nfet"], "0.1 ns rise into about 25 fF"),
    ]


def place_fets(devices, left, top, columns=6):
    lines = []
    labels = 0
    for index, (name, model, drain, gate, source, width, reason) in enumerate(devices):
        x = left + (index % columns) * 260
        y = top + (index // columns) * 200
        kind = model[0]
        body = "vdd" if kind == "p" else "vss"
        lines.append(fet(model, x, y, name, width_text(width), LENGTH, 1))
        for pin, net in (("d", drain), ("s", source), ("g", gate), ("b", body)):
            dx, dy = FET_PINS[kind][pin]
            labels += 1
            lines.append(instance("devices/lab_pin.sym", x + dx, y + dy,
                                  f"name=l{name}_{labels} sig_type=std_logic lab={net}", flip=int(dx > 0)))
        lines.append(text(reason, x - 20, y + 50, 0.25))
    return lines


def ports(spec, x, y):
    return [port(direction, x, y + 30 * index, index + 1, net) for index, (direction, net) in enumerate(spec)]


def cell_symbol():
    lines = SYMBOL_HEADER + ["L 4 -60 -80 60 -80 {}", "L 4 -60 80 60 80 {}", "L 4 -60 -80 -60 80 {}",
                             "L 4 60 -80 60 80 {}"]
    for index, (name, direction) in enumerate([("c", "in"), ("mi", "in"), ("p", "in")]):
        y = -40 + 40 * index
        lines += [f"B 5 -82.5 {y - 2.5:g} -77.5 {y + 2.5:g} {{name={name} dir={direction}}}",
                  f"L 4 -80 {y} -60 {y} {{}}", text(name, -55, y - 6, 0.2)]
    for index, (name, direction) in enumerate([("qa", "out"), ("mo", "out")]):
        y = -20 + 40 * index
        lines += [f"B 5 77.5 {y - 2.5:g} 82.5 {y + 2.5:g} {{name={name} dir={direction}}}",
                  f"L 4 60 {y} 80 {y} {{}}", text(name, 55, y - 6, 0.2, flip=1)]
    for index, (name, direction) in enumerate([("vdd", "inout"), ("vss", "inout")]):
        x = -20 + 40 * index
        lines += [f"B 5 {x - 2.5:g} 97.5 {x + 2.5:g} 102.5 {{name={name} dir={direction}}}",
                  f"L 4 {x} 80 {x} 100 {{}}", text(name, x - 10, 60, 0.2)]
    lines += [text("@symname", -40, -100, 0.25), text("@name", -40, 85, 0.2)]
    return lines


def cell_schematic(sizes):
    nfet, width = sizes["nfet_model"], sizes["widths"]
    lines = HEADER + [notice(__file__, -300, -800)]
    lines += ports(CELL_PORTS, -300, -600)
    lines.append(text("flop a: qa <= nor(qa, mo and p)", 0, -700, 0.35))
    lines.append(text("flop b: mo <= mi and qa (stage output is mob)", 0, -100, 0.35))
    lines += place_fets(flop_a(nfet, width), 40, -600)
    lines += place_fets(flop_b(nfet, width), 40, 0)
    return lines


def top_schematic(sizes):
    lines = HEADER + [notice(__file__, -400, -600)]
    lines += ports(TOP_PORTS, -400, -400)
    labels = 0
    for index, (name, clock, mi, p, qa, mo, reason) in enumerate(CHAIN):
        x = -100 + 300 * index
        y = -400
        lines.append(instance("divider_cell.sym", x, y, f"name={name}"))
        pins = (((x - 80, y - 40), clock, 0), ((x - 80, y), mi, 0), ((x - 80, y + 40), p, 0),
                ((x + 80, y - 20), qa, 1), ((x + 80, y + 20), mo, 1), ((x - 20, y + 100), "vdd", 0),
                ((x + 20, y + 100), "vss", 1))
        for (pin_x, pin_y), net, flip in pins:
            labels += 1
            lines.append(instance("devices/lab_pin.sym", pin_x, pin_y,
                                  f"name=l{labels} sig_type=std_logic lab={net}", flip))
        lines.append(text(reason, x - 60, y - 130, 0.25))
    lines += place_fets(output_stage(sizes["widths"]), -100, -100, columns=4)
    return lines


def main():
    out = Path(sys.argv[1])
    sizes = json.loads(SIZES.read_text())
    write(out / "divider_cell.sch", cell_schematic(sizes))
    write(out / "divider_cell.sym", cell_symbol())
    write(out / "divider.sch", top_schematic(sizes))


if __name__ == "__main__":
    main()
