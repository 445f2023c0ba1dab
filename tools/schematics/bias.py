import sys
from pathlib import Path

from sheet import Sheet, write

# res_high_po_0p35 lengths in um
REFERENCE_RESISTOR = 81
VPRE_RESISTOR = 103
START_RESISTOR = 48

REFERENCE_FET_WIDTH = 4
REFERENCE_FET_LENGTH = 4
COMPENSATION_SIDE = 12


def bias():
    sheet = Sheet(__file__, columns=5)
    sheet.group("reference: vgs of M1 across the reference resistor, started by the current from en")
    sheet.res("bias_b", "en", "vss", START_RESISTOR, "20 uA: 10 uA to M1, 10 uA to the diode")
    sheet.mos("n", "bias_b", "bias_a", "vss", "vss", REFERENCE_FET_WIDTH, REFERENCE_FET_LENGTH,
              "w/l 1 at 10 uA: flat vgs over corners")
    sheet.res("bias_a", "vss", "vss", REFERENCE_RESISTOR, "reference resistor, vgs / 10 uA")
    sheet.cap("bias_a", "vss", COMPENSATION_SIDE, COMPENSATION_SIDE, "dominant pole of the loop")
    sheet.mos("n", "bias_b", "bias_b", "vss", "vss", 2, 2, "takes what M1 leaves, nfet mirror input")
    sheet.mos("n", "bias_e", "bias_b", "vss", "vss", 2, 2, "copy into the pfet mirror")
    sheet.mos("p", "bias_e", "bias_e", "vdd", "vdd", 16, 1, "pfet mirror input", fingers=4)
    sheet.mos("p", "bias_a", "bias_e", "vdd", "vdd", 16, 1, "feeds the reference resistor", fingers=4)
    sheet.mos("p", "bias_e", "en", "vdd", "vdd", 1, 0.15, "off while en is low")

    sheet.group("outputs: 10 uA each, pulled out of the consumer's pfet diode")
    sheet.mos("n", "ibias_pump", "bias_b", "vss", "vss", 2, 2, "copy of the reference")
    sheet.mos("n", "ibias_tvc", "bias_b", "vss", "vss", 2, 2, "copy of the reference")

    sheet.group("vpre: 10 uA into its resistor, replica-biased follower, 80 uA class-a sink")
    sheet.mos("p", "vpre_gate", "bias_e", "vdd", "vdd", 16, 1, "replica current", fingers=4)
    sheet.mos("n", "vpre_gate", "vpre_gate", "vpre_ref", "vpre_ref", 10, 0.5,
              "replica of the follower, own p-well", fingers=2)
    sheet.res("vpre_ref", "vss", "vss", VPRE_RESISTOR, "sets vpre at 103/81 of vgs")
    sheet.mos("n", "vdd", "vpre_gate", "vpre", "vpre", 80, 0.5, "8x replica, own p-well", fingers=16)
    sheet.mos("n", "vpre", "bias_b", "vss", "vss", 16, 2, "80 uA sink, 8x the reference", fingers=8)
    sheet.mos("p", "en_b", "en", "vdd", "vdd", 0.84, 0.15, "logic inverter")
    sheet.mos("n", "en_b", "en", "vss", "vss", 0.42, 0.15, "logic inverter")
    sheet.mos("n", "vpre", "en_b", "vss", "vss", 1, 0.15, "holds vpre low while en is low")

    for net, direction in (("en", "in"), ("ibias_pump", "inout"), ("ibias_tvc", "inout"), ("vpre", "out"),
                           ("vdd", "inout"), ("vss", "inout")):
        sheet.port(net, direction)
    return sheet


def main():
    sheet = bias()
    write(Path(sys.argv[1]) / "bias.sch", sheet.schematic())
    print(f"bias: {sheet.mosfets} mosfets")


if __name__ == "__main__":
    main()
