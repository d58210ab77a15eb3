#!/usr/bin/env python3
"""Device table of clock_gen; writes xschem/clock_gen.sch."""

from pathlib import Path

from schematic import cap, mos, render, wire_cap

GENERATOR = "xschem/generate/clock_gen.py"
XSCHEM = Path(__file__).resolve().parent.parent

PORTS = [("CLK", "in"), ("EN", "in"), ("BIASOK", "in"), ("PH1", "out"), ("PH1B", "out"), ("PH2", "out"),
         ("PH2B", "out"), ("PN1", "out"), ("PN1B", "out"), ("PN2", "out"), ("PN2B", "out"), ("PO1", "out"), ("PO1B", "out"), ("PO2", "out"), ("PO2B", "out"), ("RST", "out"),
         ("VDD", "io"), ("VSS", "io")]

# delay of both gaps
STARVE_WN, STARVE_LN, STARVE_WP, STARVE_LP = "0.3u", "8u", "1u", "6u"
DELAY_C = "2u"


def inverter(name, a, y, wn, wp, l="0.13u", note=""):
    return [mos(name + "P", "pmos", y, a, "VDD", "VDD", wp, l, note=note),
            mos(name + "N", "nmos", y, a, "VSS", "VSS", wn, l)]


def nand2(name, a, b, y, wn, wp, note=""):
    stack = name.lower() + "_stack"
    return [mos(name + "PA", "pmos", y, a, "VDD", "VDD", wp, "0.13u", note=note),
            mos(name + "PB", "pmos", y, b, "VDD", "VDD", wp, "0.13u"),
            mos(name + "NA", "nmos", y, a, stack, "VSS", wn, "0.13u"),
            mos(name + "NB", "nmos", stack, b, "VSS", "VSS", wn, "0.13u")]


def nor2(name, a, b, y, wn, wp, note=""):
    stack = name.lower() + "_stack"
    return [mos(name + "PA", "pmos", y, a, stack, "VDD", wp, "0.13u", note=note),
            mos(name + "PB", "pmos", stack, b, "VDD", "VDD", wp, "0.13u"),
            mos(name + "NA", "nmos", y, a, "VSS", "VSS", wn, "0.13u"),
            mos(name + "NB", "nmos", y, b, "VSS", "VSS", wn, "0.13u")]


def nand3(name, a, b, c, y, wn, wp, note=""):
    upper, lower = name.lower() + "_stack1", name.lower() + "_stack2"
    return [mos(name + "PA", "pmos", y, a, "VDD", "VDD", wp, "0.13u", note=note),
            mos(name + "PB", "pmos", y, b, "VDD", "VDD", wp, "0.13u"),
            mos(name + "PC", "pmos", y, c, "VDD", "VDD", wp, "0.13u"),
            mos(name + "NA", "nmos", y, a, upper, "VSS", wn, "0.13u"),
            mos(name + "NB", "nmos", upper, b, lower, "VSS", wn, "0.13u"),
            mos(name + "NC", "nmos", lower, c, "VSS", "VSS", wn, "0.13u")]


def nor3(name, a, b, c, y, wn, wp, note=""):
    upper, lower = name.lower() + "_stack1", name.lower() + "_stack2"
    return [mos(name + "PA", "pmos", y, a, upper, "VDD", wp, "0.13u", note=note),
            mos(name + "PB", "pmos", upper, b, lower, "VDD", wp, "0.13u"),
            mos(name + "PC", "pmos", lower, c, "VDD", "VDD", wp, "0.13u"),
            mos(name + "NA", "nmos", y, a, "VSS", "VSS", wn, "0.13u"),
            mos(name + "NB", "nmos", y, b, "VSS", "VSS", wn, "0.13u"),
            mos(name + "NC", "nmos", y, c, "VSS", "VSS", wn, "0.13u")]


DEVICES = []

# clock buffer and delayed clock
DEVICES += inverter("MCK", "CLK", "clk_bar", "0.6u", "1.2u", note="only load on CLK, which comes through 1k")
DEVICES += [
    mos("MDAP", "pmos", "clk_mid", "clk_bar", "delay_up", "VDD", "0.3u", "0.13u",
        note="short switches, so the clock edge hardly kicks clk_mid"),
    mos("MDAN", "nmos", "clk_mid", "clk_bar", "delay_down", "VSS", "0.3u", "0.13u"),
    mos("MDSP", "pmos", "delay_up", "VSS", "VDD", "VDD", STARVE_WP, STARVE_LP, note="starves the rise of clk_mid"),
    mos("MDSN", "nmos", "delay_down", "VDD", "VSS", "VSS", STARVE_WN, STARVE_LN, note="starves the fall, matched to the rise"),
    mos("MDCN", "nmos", "VSS", "clk_mid", "VSS", "VSS", DELAY_C, DELAY_C, note="gate capacitor, inverted above VT"),
    mos("MDCP", "pmos", "VDD", "clk_mid", "VDD", "VDD", DELAY_C, DELAY_C, note="gate capacitor, inverted below VDD - VT"),
]
DEVICES += inverter("MDB", "clk_mid", "clk_late", "0.3u", "0.6u", note="squares up the slow ramp")

# non-overlapping phases, each one starts a delay after its clock edge
DEVICES += nor2("MP1", "clk_bar", "clk_late", "phase1", "0.3u", "0.6u", note="phase1 while CLK and clk_late are high")
DEVICES += inverter("MP1I", "phase1", "phase1_bar", "0.4u", "0.8u", note="fans out to 6 gates")
DEVICES += nand2("MP2", "clk_bar", "clk_late", "phase2_bar", "0.4u", "0.4u", note="phase2 while CLK and clk_late are low")
DEVICES += inverter("MP2I", "phase2_bar", "phase2", "0.4u", "0.8u", note="fans out to 6 gates")

# output gates, reset overrides
for k in (1, 2):
    DEVICES += nand2(f"MH{k}", f"phase{k}_bar", "run", f"PH{k}", "1u", "1.2u",
                     note="0.15p load, edge near 0.7 ns, stays high while RST")
    DEVICES += nor2(f"MHB{k}", f"phase{k}", "RST", f"PH{k}B", "0.6u", "2.6u",
                    note="0.15p load, edge near 0.7 ns, stays low while RST")
    # At the release of reset PH of the other phase falls while PN rises; PN waits for it,
    # so the INP and INN switches on one side are never on together.
    other = 3 - k
    DEVICES += nor3(f"MN{k}", f"phase{k}_bar", "RST", f"PH{other}", f"PN{k}", "0.6u", "3.9u",
                    note="INN side, low while RST or while the other PH is on")
    DEVICES += nand3(f"MNB{k}", f"phase{k}", "run", f"PH{other}B", f"PN{k}B", "1.5u", "1.2u",
                     note="high while RST or while the other PH is on")
    DEVICES += nor2(f"MO{k}", f"phase{k}_bar", "RST", f"PO{k}", "0.15u", "0.6u", note="40f load, low while RST")
    DEVICES += inverter(f"MOB{k}", f"PO{k}", f"PO{k}B", "0.15u", "0.3u", note="40f load")

# enable
DEVICES += nand2("MEN", "EN", "BIASOK", "clear", "0.3u", "0.3u", note="holds the release ramp at 0 while EN or BIASOK is low")

# release delay: a long PMOS stack charges a MIM capacitor once EN and BIASOK are high,
# about 40 us at tt. It holds no state, so nothing can flip between time steps.
for index in range(16):
    upper = "VDD" if index == 0 else "delay%d" % index
    lower = "release" if index == 15 else "delay%d" % (index + 1)
    note = "16 in series, 160 um of channel, about 10 nA" if index == 0 else ""
    DEVICES.append(mos("MRL%d" % (index + 1), "pmos", lower, "clear", upper, "VDD", "0.15u", "10u", note=note))
DEVICES += [
    mos("MRC", "nmos", "release", "clear", "VSS", "VSS", "0.3u", "0.13u", note="empties the ramp within 1 us"),
    cap("CRL", "release", "VSS", "40u", "40u", note="2.4 pF, sets the delay with the stack"),
]

# reset out: a Schmitt trigger snaps RST down once the ramp passes its upper threshold.
# A plain inverter chain let RST fall over a microsecond, with the chopper switches half on.
DEVICES += [
    mos("MTP1", "pmos", "trigger_up", "release", "VDD", "VDD", "0.3u", "0.13u", note="Schmitt input stack"),
    mos("MTP2", "pmos", "release_bar", "release", "trigger_up", "VDD", "0.3u", "0.13u"),
    mos("MTN2", "nmos", "release_bar", "release", "trigger_down", "VSS", "0.3u", "0.13u"),
    mos("MTN1", "nmos", "trigger_down", "release", "VSS", "VSS", "0.3u", "0.13u"),
    mos("MTFP", "pmos", "trigger_up", "release_bar", "VSS", "VDD", "0.3u", "0.13u", note="feedback, sets the hysteresis"),
    mos("MTFN", "nmos", "trigger_down", "release_bar", "VDD", "VSS", "0.3u", "0.13u", note="feedback, sets the hysteresis"),
]
DEVICES += [cap("CRB", "release_bar", "VSS", "5.15u", "5.15u",
                note="one unit, slows the snap to about 1 ns; in a faster snap ngspice lost its time step now and then")]
DEVICES += inverter("MRB", "release_bar", "release_again", "0.3u", "0.6u", note="buffers the trigger")
DEVICES += inverter("MRS", "release_again", "RST", "0.6u", "1.2u", note="drives cap_network and 14 gates")
DEVICES += inverter("MRI", "RST", "run", "0.4u", "0.8u", note="fans out to 8 gates")

# wire loads
DEVICES += [wire_cap(f"CWC{i + 1}", net, "VSS", "5f", note="clock wiring")
            for i, net in enumerate(["clk_bar", "clk_late", "phase1", "phase1_bar", "phase2", "phase2_bar"])]
DEVICES += [wire_cap(f"CW{i + 1}", net, "VSS", "30f", note="wiring to chopper_in")
            for i, net in enumerate(["PH1", "PH1B", "PH2", "PH2B", "PN1", "PN1B", "PN2", "PN2B"])]
DEVICES += [wire_cap(f"CW{i + 5}", net, "VSS", "10f", note="wiring to chopper_out")
            for i, net in enumerate(["PO1", "PO1B", "PO2", "PO2B"], 4)]


def schematic():
    return render(PORTS, DEVICES, "clock_gen: non-overlapping chopper phases and reset release delay", GENERATOR)


def main():
    (XSCHEM / "clock_gen.sch").write_text(schematic())


if __name__ == "__main__":
    main()
