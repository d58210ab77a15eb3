#!/usr/bin/env python3
"""Device tables of ota and cmfb; writes xschem/ota.sch and xschem/cmfb.sch."""

from pathlib import Path

from schematic import cap, mos, render, res

GENERATOR = "xschem/generate/ota_cmfb.py"
XSCHEM = Path(__file__).resolve().parent.parent

OTA_PORTS = [("XP", "in"), ("XN", "in"), ("YP", "out"), ("YN", "out"), ("CMC", "in"), ("IBIAS", "io"),
         ("BN", "out"), ("PRB", "out"), ("BIASOK", "out"), ("VCM", "in"), ("VDD", "io"), ("VSS", "io")]
OTA_DEVICES = [
    # input pair, its cascodes and tail
    mos("MN1", "nmos", "DA", "XP", "TAIL", "VSS", "24u", "0.4u", 12, note="input, 9.6 um2 gate: its flicker sets the floor at 50 kHz; 1.4 pA gate current at tt"),
    mos("MN2", "nmos", "DB", "XN", "TAIL", "VSS", "24u", "0.4u", 12, note="input, 9.6 um2 gate, gm/ID near 20 at ss_hot"),
    mos("MN1C", "nmos", "FA", "VCG", "DA", "VSS", "8u", "0.5u", 4, note="input cascode, lifts the folding-node resistance"),
    mos("MN2C", "nmos", "FB", "VCG", "DB", "VSS", "8u", "0.5u", 4, note="input cascode"),
    mos("MNT", "nmos", "TAIL", "BN", "VSS", "VSS", "80u", "2u", 20, note="tail 20 uA, 20 units of MNB"),
    mos("MPCG", "pmos", "VCG", "IBIAS", "VDD", "VDD", "3u", "2u", 1, note="0.5 uA into the VCG diode"),
    mos("MNCG", "nmos", "VCG", "VCG", "TAIL", "VSS", "0.3u", "10u", 1, note="VCG rides on TAIL, so the pair keeps its VDS at every input level"),
    # folding sources
    mos("MP1", "pmos", "FA", "IBIAS", "VDD", "VDD", "108u", "3u", 12, note="fixed 12 uA, 12 units of MPB"),
    mos("MP2", "pmos", "FB", "IBIAS", "VDD", "VDD", "108u", "3u", 12, note="fixed 12 uA, 12 units of MPB"),
    mos("MPC1", "pmos", "FA", "CMC", "VDD", "VDD", "24u", "2u", 4, note="common-mode part, 1.4 to 3.4 uA; long, so its flicker stays under 4 nV/rtHz at 50 kHz"),
    mos("MPC2", "pmos", "FB", "CMC", "VDD", "VDD", "24u", "2u", 4, note="common-mode part, same W/L as before with 16 times the area"),
    # output branch
    mos("MP3", "pmos", "YN", "VBPC", "FA", "VDD", "12u", "1.5u", 2, note="PMOS cascode 4 uA, L for gain, W x L for the folding pole"),
    mos("MP4", "pmos", "YP", "VBPC", "FB", "VDD", "12u", "1.5u", 2, note="PMOS cascode 4 uA, L for gain, W x L for the folding pole"),
    mos("MN3", "nmos", "YN", "GN", "SN", "VSS", "4u", "1u", 2, note="NMOS cascode 4 uA, gate driven by MNG1"),
    mos("MN4", "nmos", "YP", "GP", "SP", "VSS", "4u", "1u", 2, note="NMOS cascode 4 uA, gate driven by MNG1"),
    mos("MN5", "nmos", "SN", "BN", "VSS", "VSS", "16u", "2u", 4, note="sink 4 uA, 4 units of MNB"),
    mos("MN6", "nmos", "SP", "BN", "VSS", "VSS", "16u", "2u", 4, note="sink 4 uA, 4 units of MNB"),
    mos("MNG1", "nmos", "GN", "SN", "VSS", "VSS", "1u", "1.5u", 1, note="booster, holds SN at its own VGS (0.16 to 0.32 V)"),
    mos("MNG2", "nmos", "GP", "SP", "VSS", "VSS", "1u", "1.5u", 1, note="cascode booster"),
    mos("MPG1", "pmos", "GN", "IBIAS", "VDD", "VDD", "1.5u", "2u", 1, note="booster load 0.27 uA"),
    mos("MPG2", "pmos", "GP", "IBIAS", "VDD", "VDD", "1.5u", "2u", 1, note="booster load 0.27 uA"),
    # IBIAS input, low-voltage cascoded diode
    mos("MPB", "pmos", "PB", "IBIAS", "VDD", "VDD", "9u", "3u", 1, note="PMOS unit, 1 uA"),
    mos("MPBC", "pmos", "IBIAS", "VBPC", "PB", "VDD", "9u", "3u", 1, note="holds MPB drain at the folding-node level"),
    # NMOS reference BN
    mos("MPM1", "pmos", "BN", "IBIAS", "VDD", "VDD", "9u", "3u", 1, note="1 uA to the NMOS reference, no cascode so that VBPC starts"),
    mos("MNB", "nmos", "BN", "BN", "VSS", "VSS", "4u", "2u", 1, note="NMOS unit, 1 uA, VDS near the sinks in weak inversion"),
    # PMOS cascode gate bias
    mos("MPPC", "pmos", "VBPC", "VBPC", "VDD", "VDD", "0.6u", "2u", 1, note="VBPC = VDD - VSG(MP3) - 0.14 to 0.18 V"),
    mos("MNPC", "nmos", "VBPC", "BN", "VSS", "VSS", "4u", "2u", 1, note="1 uA for VBPC"),
    # bias detector
    mos("MPOK", "pmos", "OK0", "IBIAS", "VDD", "VDD", "9u", "3u", 1, note="1 uA share of IBIAS"),
    mos("MPOKC", "pmos", "OK1", "VBPC", "OK0", "VDD", "9u", "3u", 1, note="passes the share only once VBPC is set"),
    mos("MPOKD", "pmos", "OKS", "OKS", "OK1", "OK1", "1u", "1u", 1, note="drop, so that a low VDD reads as no bias"),
    # ROK, 338 um as eight equal units in series, each short enough to be drawn straight
    *[res("ROK%d" % index, "OKS" if index == 1 else "OKR%d" % (index - 1), "VSS" if index == 8 else "OKR%d" % index,
          "VSS", "0.5u", "42.25u", note="1 MOhm reference, 8 x 42.25 um" if index == 1 else "")
      for index in range(1, 9)],
    mos("MPI1", "pmos", "OKB", "OKS", "VDD", "VDD", "0.3u", "4u", 1, note="weak pull-up keeps the trip point low"),
    mos("MNI1", "nmos", "OKB", "OKS", "VSS", "VSS", "0.3u", "0.5u", 1),
    mos("MPI2", "pmos", "BIASOK", "OKB", "VDD", "VDD", "0.6u", "0.13u", 1, note="output inverter"),
    mos("MNI2", "nmos", "BIASOK", "OKB", "VSS", "VSS", "0.3u", "0.13u", 1),
    # pseudo-resistor gate replica
    mos("MPR", "pmos", "PRB", "PRB", "VCM", "VDD", "2.4u", "2u", 1, m=50, note="50 copies at 57 pA each, eight pseudo-resistor widths: PRB settles within the reset delay, and few devices simulate fast"),
    mos("MPRI", "pmos", "PRN", "IBIAS", "VDD", "VDD", "1.8u", "3u", 1, note="0.2 uA reference for the replica"),
    mos("MNRD", "nmos", "PRN", "PRN", "VSS", "VSS", "2.5u", "4u", 5, note="five 0.5u x 4u fingers, same cell as the stack"),
]

# replica sink: a series stack of 14 cells, 1/70 of the MNRD current
for index in range(1, 15):
    upper = "PRB" if index == 1 else "R%d" % (index - 1)
    lower = "VSS" if index == 14 else "R%d" % index
    note = "series stack of 14 cells, 1/70 of the diode current" if index == 1 else ""
    OTA_DEVICES.append(mos("MNR%d" % index, "nmos", upper, "PRN", lower, "VSS", "0.5u", "4u", 1, note=note))

CMFB_PORTS = [("YP", "in"), ("YN", "in"), ("CMC", "out"), ("BN", "in"), ("VCM", "out"), ("VDD", "io"), ("VSS", "io")]
CMFB_DEVICES = []
# divider: 9 units above VCM, 11 below
for i in range(20):
    top = "VDD" if i == 0 else "D%d" % i
    bottom = "VSS" if i == 19 else ("VCM" if i == 8 else "D%d" % (i + 1))
    if i == 9:
        top = "VCM"
    CMFB_DEVICES.append(res("RD%d" % (i + 1), top, bottom, "VSS", "0.5u", "61u", note="divider unit 180 kOhm" if i in (0, 9) else ""))
# sense pairs, split tails, source degeneration
for side, output in (("A", "YP"), ("B", "YN")):
    degenerated = "400 kOhm, linear over +-0.3 V" if side == "A" else "400 kOhm"
    tail = ("1.1 uA from BN, large because its mismatch times RA is offset" if side == "A"
            else "1.1 uA from BN")
    CMFB_DEVICES += [
        mos("M%s1" % side, "nmos", "CX", output, "S%s1" % side, "VSS", "3u", "1.5u", 1, note=output + " sense"),
        mos("M%s2" % side, "nmos", "CMC", "VCM", "S%s2" % side, "VSS", "3u", "1.5u", 1, note="reference side"),
        res("R" + side, "S%s1" % side, "S%s2" % side, "VSS", "0.5u", "135u", note=degenerated),
        mos("MT%s1" % side, "nmos", "S%s1" % side, "BN", "VSS", "VSS", "6u", "4u", 2, note=tail),
        mos("MT%s2" % side, "nmos", "S%s2" % side, "BN", "VSS", "VSS", "6u", "4u", 2, note="1.1 uA from BN"),
    ]
CMFB_DEVICES += [
    # mirror load, high-impedance CMC
    mos("MPX", "pmos", "CX", "CX", "VDD", "VDD", "4u", "1u", 1, note="sense-side diode, 2.1 uA"),
    mos("MPD", "pmos", "CMC", "CX", "VDD", "VDD", "4u", "1u", 1, note="mirror into CMC"),
    # loop zero
    res("RZ", "CMC", "CZ", "VSS", "0.5u", "10u", note="30 kOhm, sets the crossing near 10 MHz"),
    cap("CC", "CZ", "VDD", "44.7u", "44.7u", note="3 pF, zero near 1.8 MHz, integrates out the DC error"),
]


def main():
    (XSCHEM / "ota.sch").write_text(render(OTA_PORTS, OTA_DEVICES, "ota: folded cascode with bias, BIASOK and PRB replica", GENERATOR))
    (XSCHEM / "cmfb.sch").write_text(render(CMFB_PORTS, CMFB_DEVICES, "cmfb: VCM divider and common-mode sense", GENERATOR))


if __name__ == "__main__":
    main()
