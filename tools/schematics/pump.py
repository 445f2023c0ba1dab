import sys
from pathlib import Path

from sheet import Sheet, write

LENGTH = 0.15

# mim side in um
DECOUPLING_SIDE = 30


def nand(sheet, out, inputs, middle, pull_up, pull_down):
    for name in inputs:
        sheet.mos("p", out, name, "vdd", "vdd", pull_up[0], LENGTH, pull_up[1])
    sheet.mos("n", out, inputs[0], middle, "vss", pull_down[0], LENGTH, pull_down[1])
    sheet.mos("n", middle, inputs[1], "vss", "vss", pull_down[0], LENGTH, pull_down[1])


def nor(sheet, out, inputs, middle, pull_up, pull_down):
    sheet.mos("p", middle, inputs[0], "vdd", "vdd", pull_up[0], LENGTH, pull_up[1])
    sheet.mos("p", out, inputs[1], middle, "vdd", pull_up[0], LENGTH, pull_up[1])
    for name in inputs:
        sheet.mos("n", out, name, "vss", "vss", pull_down[0], LENGTH, pull_down[1])


def pump():
    sheet = Sheet(__file__, columns=6)
    sheet.group("reference diode behind a replica of the enable switch")
    sheet.mos("p", "pb", "vss", "vdd", "vdd", 5, 0.5, "replica of enable switch", fingers=5)
    sheet.mos("p", "ibias", "ibias", "pb", "vdd", 20, 2, "10 ua in, 2 ua a finger", fingers=5)

    sheet.group("up sources, normal and boost halves")
    sheet.mos("p", "sp", "en_b", "vdd", "vdd", 12, 0.5, "enable, l 0.5 for leakage", fingers=12)
    sheet.mos("p", "du", "ibias", "sp", "vdd", 48, 2, "24 ua, long for rout", fingers=12)
    sheet.mos("p", "out", "upb_on", "du", "vdd", 4, LENGTH, "steers to out", fingers=2)
    sheet.mos("p", "idle_up", "up_on", "du", "vdd", 4, LENGTH, "steers to idle_up when idle", fingers=2)
    sheet.mos("p", "sp2", "boostn", "vdd", "vdd", 12, 0.5, "boost enable", fingers=12)
    sheet.mos("p", "du2", "ibias", "sp2", "vdd", 48, 2, "second 24 ua", fingers=12)
    sheet.mos("p", "out", "upb_on", "du2", "vdd", 4, LENGTH, "steers to out", fingers=2)
    sheet.mos("p", "idle_up", "up_on", "du2", "vdd", 4, LENGTH, "steers to idle_up when idle", fingers=2)

    sheet.group("dn sinks, normal and boost halves")
    sheet.mos("n", "dd", "vbn", "sn", "vss", 12, 4, "24 ua, long for rout", fingers=12)
    sheet.mos("n", "sn", "en", "vss", "vss", 6, LENGTH, "enable", fingers=12)
    sheet.mos("n", "out", "dn_on", "dd", "vss", 2, LENGTH, "steers from out")
    sheet.mos("n", "idle_dn", "dnb_on", "dd", "vss", 2, LENGTH, "steers from idle_dn when idle")
    sheet.mos("n", "dd2", "vbn", "sn2", "vss", 12, 4, "second 24 ua", fingers=12)
    sheet.mos("n", "sn2", "boosta", "vss", "vss", 6, LENGTH, "boost enable", fingers=12)
    sheet.mos("n", "out", "dn_on", "dd2", "vss", 2, LENGTH, "steers from out")
    sheet.mos("n", "idle_dn", "dnb_on", "dd2", "vss", 2, LENGTH, "steers from idle_dn when idle")

    sheet.group("replica of one up and one dn path at 10 ua, sets vbn")
    sheet.mos("p", "r1", "vss", "vdd", "vdd", 5, 0.5, "replica of enable switch", fingers=5)
    sheet.mos("p", "r2", "ibias", "r1", "vdd", 20, 2, "replica of up source", fingers=5)
    sheet.mos("p", "vbn", "vss", "r2", "vdd", 1.67, LENGTH, "replica of up switch")
    sheet.mos("n", "vbn", "vdd", "r3", "vss", 0.83, LENGTH, "replica of dn switch")
    sheet.mos("n", "r3", "vbn", "r4", "vss", 5, 4, "sets vbn, match at vbn", fingers=5)
    sheet.mos("n", "r4", "vdd", "vss", "vss", 2.5, LENGTH, "replica of enable switch", fingers=5)

    # one idle node a side: a shared node collapsed during each up pulse, because the sinks kept
    # drawing from it, and the dn drains then took their charge out of vctrl
    sheet.group("idle loads, one a side")
    sheet.mos("n", "idle_up", "idle_up", "vss", "vss", 2.4, 1, "diode: near 0.85 v at 24 ua")
    sheet.mos("n", "vdd", "vdd", "idle_dn", "vss", 8, 1, "follower from vdd: near 0.9 v at 24 ua", fingers=2)

    sheet.group("enable and boost control")
    sheet.mos("p", "en_b", "en", "vdd", "vdd", 1, LENGTH, "min inverter")
    sheet.mos("n", "en_b", "en", "vss", "vss", 0.5, LENGTH, "min inverter")
    nand(sheet, "boostn", ("en", "boost"), "nb", (1, "nand of en, boost"), (1, "nand of en, boost"))
    sheet.mos("p", "boosta", "boostn", "vdd", "vdd", 1, LENGTH, "min inverter")
    sheet.mos("n", "boosta", "boostn", "vss", "vss", 0.5, LENGTH, "min inverter")

    # a held up or dn must not reach out while the pump is off, or the floating source nodes share
    # their charge with vctrl
    sheet.group("switch drives gated by en")
    nand(sheet, "upb_on", ("up", "en"), "up_low", (1.5, "nand of up, en"), (2, "fast fall: closes the up switch"))
    nor(sheet, "up_on", ("upb", "en_b"), "up_high", (4, "nor of upb, en_b: series pair"), (1, "nor of upb, en_b"))
    nor(sheet, "dn_on", ("dnb", "en_b"), "dn_high", (2.5, "rise matched to the up nand fall"), (1, "nor of dnb, en_b"))
    nand(sheet, "dnb_on", ("dn", "en"), "dn_low", (1, "nand of dn, en"), (1.5, "nand of dn, en"))

    sheet.group("bias decoupling")
    sheet.cap("ibias", "vdd", DECOUPLING_SIDE, DECOUPLING_SIDE, "holds vbp against kicks")
    sheet.cap("vbn", "vss", DECOUPLING_SIDE, DECOUPLING_SIDE, "holds vbn against kicks")

    for net, direction in (("up", "in"), ("upb", "in"), ("dn", "in"), ("dnb", "in"), ("boost", "in"), ("en", "in"),
                           ("ibias", "inout"), ("out", "inout"), ("vdd", "inout"), ("vss", "inout")):
        sheet.port(net, direction)
    return sheet


def main():
    sheet = pump()
    write(Path(sys.argv[1]) / "pump.sch", sheet.schematic())
    print(f"pump: {sheet.mosfets} mosfets")


if __name__ == "__main__":
    main()
