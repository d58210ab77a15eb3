#!/usr/bin/env python3
"""Device tables of chopper_in and chopper_out; writes xschem/chopper_in.sch and xschem/chopper_out.sch."""

from pathlib import Path

from schematic import cap, mos, render, wire_cap

GENERATOR = "xschem/generate/choppers.py"
XSCHEM = Path(__file__).resolve().parent.parent


def switches(a, b, c, d, width, fingers, note_n, note_p, gates=("PH1", "PH1", "PH2", "PH2")):
    """Four transmission gates joining a-c, b-d, a-d and b-c, on the gates given in that order."""
    devices = []
    for index, (left, right, gate) in enumerate(zip((a, b, a, b), (c, d, d, c), gates), 1):
        devices.append(mos(f"MS{index}N", "nmos", left, gate, right, "VSS", width, "0.13u", fingers, note=note_n))
        devices.append(mos(f"MS{index}P", "pmos", left, gate + "B", right, "VDD", width, "0.13u", fingers, note=note_p))
    return devices


CHOPPER_IN_PORTS = [("INP", "in"), ("INN", "in"), ("AP", "out"), ("AN", "out"), ("XP", "io"), ("XN", "io"),
                    ("PH1", "in"), ("PH1B", "in"), ("PH2", "in"), ("PH2B", "in"),
                    ("PN1", "in"), ("PN1B", "in"), ("PN2", "in"), ("PN2B", "in"),
                    ("INJP", "in"), ("INJN", "in"), ("VTEST", "in"), ("VDD", "io"), ("VSS", "io")]
# the INN side has phases of its own, off in reset, so no DC path joins the electrodes
CHOPPER_IN_DEVICES = switches("INP", "INN", "AP", "AN", "40u", 8,
                              "Ron <= 1.8k at ss_cold mid-rail together with the PMOS",
                              "equal W, so its overlap feedthrough cancels the NMOS",
                              gates=("PH1", "PN1", "PH2", "PN2"))

# test injection: top plate on the OTA input, bottom plate switched
for side, inject in (("P", "INJP"), ("N", "INJN")):
    plate, inverted = f"test_{side.lower()}", f"{inject.lower()}_bar"
    CHOPPER_IN_DEVICES += [
        cap(f"CT{side}", "X" + side, plate, "5.15u", "5.15u", note="one Cu, the same unit as Cfb"),
        mos(f"MT{side}1", "nmos", plate, inject, "VTEST", "VSS", "0.5u", "0.13u", note="40 fF settles in under 1 ns"),
        mos(f"MT{side}2", "nmos", plate, inverted, "VSS", "VSS", "0.5u", "0.13u", note="40 fF settles in under 1 ns"),
        mos(f"MTI{side}P", "pmos", inverted, inject, "VDD", "VDD", "0.6u", "0.13u", note="minimum inverter"),
        mos(f"MTI{side}N", "nmos", inverted, inject, "VSS", "VSS", "0.3u", "0.13u"),
    ]

CHOPPER_OUT_PORTS = [("YP", "io"), ("YN", "io"), ("ZP", "io"), ("ZN", "io"),
                     ("PH1", "in"), ("PH1B", "in"), ("PH2", "in"), ("PH2B", "in"), ("VDD", "io"), ("VSS", "io")]
CHOPPER_OUT_DEVICES = switches("YP", "YN", "ZP", "ZN", "8u", 2,
                               "Ron 9.4k at ss_cold, 3% of the low-pass R",
                               "equal W to the NMOS for feedthrough")
CHOPPER_OUT_DEVICES += [
    wire_cap("CW1", "YP", "VSS", "5f"), wire_cap("CW2", "YN", "VSS", "5f"),
    wire_cap("CW3", "ZP", "VSS", "10f"), wire_cap("CW4", "ZN", "VSS", "10f"),
]


def main():
    (XSCHEM / "chopper_in.sch").write_text(
        render(CHOPPER_IN_PORTS, CHOPPER_IN_DEVICES, "chopper_in: input modulator and test injection", GENERATOR))
    (XSCHEM / "chopper_out.sch").write_text(
        render(CHOPPER_OUT_PORTS, CHOPPER_OUT_DEVICES, "chopper_out: output demodulator", GENERATOR))


if __name__ == "__main__":
    main()
