#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# comparator_cells.py    Types out the preamp and latch schematics
# ------------------------------------------------------------------------------------------

from kit_sheet import mos, rppd, wire, write

# ---- Preamplifier --------------------------------------------------------------------------

PREAMP_PORTS = [("ipin", "INP"), ("ipin", "INN"), ("opin", "OUTP"), ("opin", "OUTN"),
                ("ipin", "EN"), ("iopin", "VDD"), ("iopin", "VSS")]

PREAMP = [
    mos("pmos", "MENP", "ENB", "EN", "VDD", "0.6u", "0.13u", 1, "EN inverter, minimum size"),
    mos("nmos", "MENN", "ENB", "EN", "VSS", "0.3u", "0.13u", 1, "EN inverter, minimum size"),
    mos("pmos", "MSW", "RT", "ENB", "VDD", "1u", "0.13u", 1,
        "bias switch, under 1 mV drop at 2.5 uA"),
    rppd("RTOP", "RT", "VR", "128e-6", 3, "with RBOT sets 2.5 uA at tt"),
    rppd("RBOT", "VR", "NB", "156e-6", 0,
         "puts VR 0.2 V above the NMOS Vgs, where the NMOS pair is on"),
    mos("nmos", "MB1", "NB", "NB", "VSS", "2u", "2u", 1, "reference diode, long L for mirror accuracy"),
    mos("nmos", "MOFFN", "NB", "ENB", "VSS", "0.3u", "0.13u", 1, "holds NB low when off"),
    mos("nmos", "MB2", "PB", "NB", "VSS", "2u", "2u", 1, "copies the reference to the PMOS mirror"),
    mos("pmos", "MB3", "PB", "PB", "VDD", "2u", "2u", 1, "PMOS reference diode, matches MTP fingers"),
    mos("pmos", "MOFFP", "PB", "EN", "VDD", "0.3u", "0.13u", 1, "holds PB high when off"),
    mos("nmos", "MTN", "TN", "NB", "VSS", "6u", "2u", 3, "NMOS tail, 3x reference (7.5 uA)"),
    mos("pmos", "MTP", "TP", "PB", "VDD", "6u", "2u", 3, "PMOS tail, 3x reference (7.5 uA)"),
    mos("pmos", "MS", "VSS", "VR", "TP", "10u", "0.5u", 2,
        "steers the PMOS tail to ground above VR, so the loads never carry both tails at the top"),
    mos("nmos", "MN1", "OUTN", "INP", "TN", "12u", "0.5u", 2,
        "6 um2 for 2.2 mV pair sigma, W/L 24 for weak inversion"),
    mos("nmos", "MN2", "OUTP", "INN", "TN", "12u", "0.5u", 2,
        "6 um2 for 2.2 mV pair sigma, W/L 24 for weak inversion"),
    mos("pmos", "MP1", "B1", "INP", "TP", "10u", "0.5u", 2,
        "5 um2 for 1.4 mV pair sigma, W/L 20 for gain at the bottom"),
    mos("pmos", "MP2", "B2", "INN", "TP", "10u", "0.5u", 2,
        "5 um2 for 1.4 mV pair sigma, W/L 20 for gain at the bottom"),
    mos("nmos", "MD1", "B1", "B1", "VSS", "16u", "1u", 2,
        "weak inversion keeps B1 low for PMOS headroom at 12.5 mV, 16 um2 for matching"),
    mos("nmos", "MM1", "OUTP", "B1", "VSS", "16u", "1u", 2, "folds the PMOS pair current, matches MD1"),
    mos("nmos", "MD2", "B2", "B2", "VSS", "16u", "1u", 2,
        "weak inversion keeps B2 low for PMOS headroom at 12.5 mV, 16 um2 for matching"),
    mos("nmos", "MM2", "OUTN", "B2", "VSS", "16u", "1u", 2, "folds the PMOS pair current, matches MD2"),
    rppd("RLP", "VDD", "OUTP", "150e-6", 0, "gain 6 at ss_cold with 3.75 uA a side"),
    rppd("RLN", "VDD", "OUTN", "150e-6", 0, "gain 6 at ss_cold with 3.75 uA a side"),
    wire("CWP", "INP", "2f", "input wire"),
    wire("CWN", "INN", "2f", "input wire"),
    wire("CWB1", "B1", "2f", "fold wire"),
    wire("CWB2", "B2", "2f", "fold wire"),
    wire("CWOP", "OUTP", "3f", "output wire"),
    wire("CWON", "OUTN", "3f", "output wire"),
]

# ---- StrongARM latch -----------------------------------------------------------------------

LATCH_PORTS = [("ipin", "INP"), ("ipin", "INN"), ("ipin", "STROBE"), ("opin", "Q"),
               ("opin", "QB"), ("iopin", "VDD"), ("iopin", "VSS")]


def inverter(name, out, inp, wp, wn, note):
    return [mos("pmos", name + "P", out, inp, "VDD", wp, "0.13u", 1, note),
            mos("nmos", name + "N", out, inp, "VSS", wn, "0.13u", 1, note)]


LATCH = [
    mos("nmos", "MT", "TL", "STROBE", "VSS", "2u", "0.13u", 2, "clocked tail, sub-ns decision at ss"),
    mos("nmos", "M1", "X1", "INP", "TL", "16u", "1u", 2,
        "16 um2 for 1.4 mV pair sigma, divided by the preamp gain of 3.5 at ff, 125 C, 1.08 V"),
    mos("nmos", "M2", "X2", "INN", "TL", "16u", "1u", 2,
        "16 um2 for 1.4 mV pair sigma, divided by the preamp gain of 3.5 at ff, 125 C, 1.08 V"),
    mos("nmos", "M3", "O1", "O2", "X1", "4u", "0.5u", 1,
        "cross-coupled NMOS, 2 um2, short for fast regeneration; 2 um by 1 um gave more offset"),
    mos("nmos", "M4", "O2", "O1", "X2", "4u", "0.5u", 1,
        "cross-coupled NMOS, 2 um2, short for fast regeneration; 2 um by 1 um gave more offset"),
    mos("pmos", "M5", "O1", "O2", "VDD", "4u", "0.5u", 1,
        "cross-coupled PMOS, 2 um2, as the NMOS"),
    mos("pmos", "M6", "O2", "O1", "VDD", "4u", "0.5u", 1,
        "cross-coupled PMOS, 2 um2, as the NMOS"),
    mos("pmos", "MR1", "O1", "STROBE", "VDD", "0.5u", "0.13u", 1, "reset to VDD"),
    mos("pmos", "MR2", "O2", "STROBE", "VDD", "0.5u", "0.13u", 1, "reset to VDD"),
    mos("pmos", "MR3", "X1", "STROBE", "VDD", "0.5u", "0.13u", 1, "reset to VDD, clears X1 memory"),
    mos("pmos", "MR4", "X2", "STROBE", "VDD", "0.5u", "0.13u", 1, "reset to VDD, clears X2 memory"),
    *inverter("IA", "I1", "O1", "0.5u", "0.3u",
              "two inverters per side keep the SR state off O1 and O2"),
    *inverter("IB", "I2", "O2", "0.5u", "0.3u",
              "two inverters per side keep the SR state off O1 and O2"),
    *inverter("JA", "SN", "I1", "0.5u", "0.3u", "second isolation stage"),
    *inverter("JB", "RN", "I2", "0.5u", "0.3u", "second isolation stage"),
    mos("pmos", "SA1", "QI", "SN", "VDD", "0.5u", "0.13u", 1, "NAND set side"),
    mos("pmos", "SA2", "QI", "QBI", "VDD", "0.5u", "0.13u", 1, "NAND set side"),
    mos("nmos", "SA3", "QI", "SN", "SA", "0.5u", "0.13u", 1, "NAND set side"),
    mos("nmos", "SA4", "SA", "QBI", "VSS", "0.5u", "0.13u", 1, "NAND set side"),
    mos("pmos", "SB1", "QBI", "RN", "VDD", "0.5u", "0.13u", 1, "NAND reset side"),
    mos("pmos", "SB2", "QBI", "QI", "VDD", "0.5u", "0.13u", 1, "NAND reset side"),
    mos("nmos", "SB3", "QBI", "RN", "SB", "0.5u", "0.13u", 1, "NAND reset side"),
    mos("nmos", "SB4", "SB", "QI", "VSS", "0.5u", "0.13u", 1, "NAND reset side"),
    *inverter("BA", "QD", "QI", "0.6u", "0.3u", "output buffer, first stage"),
    *inverter("BB", "QBD", "QBI", "0.6u", "0.3u", "output buffer, first stage"),
    *inverter("BC", "Q", "QD", "1.2u", "0.6u", "drives the sequencer input and wire"),
    *inverter("BD", "QB", "QBD", "1.2u", "0.6u", "drives the sequencer input and wire"),
    wire("CWO1", "O1", "1f", "latch node wire"),
    wire("CWO2", "O2", "1f", "latch node wire"),
    wire("CWQ", "Q", "2f", "output wire"),
    wire("CWQB", "QB", "2f", "output wire"),
]

if __name__ == "__main__":
    write(__file__, "hutsar_preamp", PREAMP_PORTS, PREAMP, columns=6, pitch=360)
    write(__file__, "hutsar_latch", LATCH_PORTS, LATCH, columns=6, pitch=360)
