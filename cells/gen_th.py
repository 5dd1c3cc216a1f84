#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# gen_th.py    Types out the track-and-hold schematic
# ------------------------------------------------------------------------------------------

from kit_sheet import mim, mos, wire, write

# ---- Track-and-hold ------------------------------------------------------------------------

PORTS = [("ipin", "VIN"), ("opin", "VH"), ("ipin", "TRACK"), ("iopin", "VDD"), ("iopin", "VSS")]

# HOLD is TRACK inverted and ON is TRACK again, both made here, so the phases of the switch
# and its dummies come from one edge and not from two wires of unequal length.
DEVICES = [
    # phase inverters
    mos("pmos", "MHP", "HOLD", "TRACK", "VDD", "2u", "0.13u", 1,
        "HOLD rises in about 0.2 ns into 70 fF of MSP and MDN gates"),
    mos("nmos", "MHN", "HOLD", "TRACK", "VSS", "1u", "0.13u", 1,
        "HOLD falls as fast as it rises"),
    mos("pmos", "MOP", "ON", "HOLD", "VDD", "2u", "0.13u", 1,
        "ON follows HOLD within 0.1 ns, so both halves of the switch open together"),
    mos("nmos", "MON", "ON", "HOLD", "VSS", "1u", "0.13u", 1,
        "ON falls as fast as it rises, 40 fF of MSN and MDP gates"),

    # switch
    mos("nmos", "MSN", "VIN", "ON", "VH", "2u", "0.13u", 1,
        "short L has the kit's highest Vth, 5 nA/um off at ff_hot, so 2 um keeps the hold leak near 10 nA"),
    mos("pmos", "MSP", "VIN", "HOLD", "VH", "16u", "0.5u", 1,
        "L 0.5 um lowers |Vth| (reverse short-channel effect) for 0.5 to 0.8 V at ss_cold; off by 0.5 V in hold",
        bulk="WELL"),

    # well of the switch PMOS, on VIN while tracking to drop its body effect and on VDD in hold
    mos("pmos", "MWT", "WELL", "HOLD", "VIN", "1u", "0.13u", 1,
        "ties the well to VIN while tracking; only the well's charge flows", bulk="WELL"),
    mos("pmos", "MWH", "WELL", "ON", "VDD", "1u", "0.13u", 1,
        "returns the well to VDD in hold, within a few ns"),

    # dummies, half size, shorted
    mos("nmos", "MDN", "VH", "HOLD", "VH", "1u", "0.13u", 1,
        "half of MSN, takes back the channel charge that MSN leaves on VH"),
    mos("pmos", "MDP", "VH", "ON", "VH", "8u", "0.5u", 1,
        "half of MSP, takes back the channel charge that MSP leaves on VH"),

    # hold capacitor
    mim("CH1", "VH", "VSS", "36.5u", "half of CH, 2 pF; Metal5 plate on VSS"),
    mim("CH2", "VH", "VSS", "36.5u", "half of CH, 2 pF; 5 kohm x 4 pF settles 1 mV in 250 ns"),

    # wire loads
    wire("CWI", "VIN", "3f", "input wire to the switch, 100 um"),
    wire("CWH", "VH", "5f", "VH wire to the plates and comparator, 150 um"),
    wire("CWW", "WELL", "10f", "n-well of MSP to the substrate, about 40 um2"),
    wire("CWO", "ON", "2f", "ON wire to MSN and MDP"),
    wire("CWB", "HOLD", "2f", "HOLD wire to MSP and MDN"),
]

if __name__ == "__main__":
    write(__file__, "hutsar_th", PORTS, DEVICES, columns=4, pitch=420)
