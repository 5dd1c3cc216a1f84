#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# gen_array.py    Types out the unit-capacitor array schematic
# ------------------------------------------------------------------------------------------

"""Write cells/hutsar_array.sch: seven cap_cmim units, their switches and drivers.

Every device pin is joined to its net by a label at the pin, so the schematic has no wires.
Run: python3 cells/gen_array.py
"""

from pathlib import Path

OUTPUT = Path(__file__).resolve().parent / "hutsar_array.sch"

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
HV_NMOS = "sg13g2_pr/sg13_hv_nmos.sym"
MIM = "sg13g2_pr/cap_cmim.sym"
WIRE = "sg13g2_pr/cap_cpara.sym"

UNITS = 7
WIRE_AF_PER_UM = 27.5

# ---- Unit and wire estimates ---------------------------------------------------------------

UNIT_HALF_UM = 36.5
# C1 is precharged and shares with C2 while X hangs on its top plate. X's load (comparator input,
# wire and switch junctions, about 75 fF at tt) would take part in that share and lift level 1
# by 3.7 mV, so each half of C1 is smaller by that much capacitance (about 25 um2).
C1_HALF_UM = 36.15
BOTTOM_PLATE_FF = 28.5
JOIN_UM = {1: 90, 7: 90}
JOIN_DEFAULT_UM = 70
CHAIN_UM = 40
X_UM = 100

# ---- Lift compensation -----------------------------------------------------------------------

# Each trial lifts the kept floating nodes, whose parasitics take charge from the units above,
# so the loss grows with the number of kept units. A unit that is kept steps a kit capacitor
# on its bottom plate by VREF as its bottom joins the chain, which puts a fixed Cc/Cu share of
# VREF onto the unit below it. Sides in um by kept unit.
BOOST_SIDE_UM = {1: 6.93, 2: 7.92, 3: 7.63, 4: 6.85, 5: 5.82}

# ---- Switch sizes --------------------------------------------------------------------------

CHAIN_N = ("2u", "0.13u")
CHAIN_P = ("0.5u", "0.13u")
HIGH_P = ("8u", "0.13u")
PRE_P = ("10u", "0.13u")
SHARE_HIGH_N = ("6u", "0.13u")
SHARE_HIGH_P = ("2u", "0.13u")
GROUND_N = ("6u", "0.45u")
RESET_N = ("4u", "0.45u")
RESET_X_N = ("1u", "0.45u")

# ---- Driver sizes --------------------------------------------------------------------------

DELAY_L = "3u"
DELAY_CAP = "1u"

# Controls in port order: ctl index, name, kind of switch.
CONTROLS = (
    [(0, "reset", "nmos"), (1, "pre", "tg")]
    + [(1 + i, f"gnd{i}", "nmos") for i in range(1, 7)]
    + [(7 + i, f"top{i}", "tg") for i in range(1, 7)]
    + [(13 + i, f"bot{i}", "tg") for i in range(1, 6)]
    + [(18 + i, f"byp{i}", "tg") for i in range(1, 6)]
    + [(23 + i, f"share{i}", "tg") for i in range(1, 7)]
)


def wire_ff(length_um):
    return round(length_um * WIRE_AF_PER_UM / 1000, 2)


def chain(i):
    return "X" if i == 0 else f"N{i}"


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, x, y, symbol, name, drain, gate, source, body, size, reason):
        width, length = size
        model = {NMOS: "sg13_lv_nmos", PMOS: "sg13_lv_pmos", HV_NMOS: "sg13_hv_nmos"}[symbol]
        self.lines.append(
            f"C {{{symbol}}} {x} {y} 0 0 {{name={name} l={length} w={width} ng=1 m=1 "
            f"model={model} spiceprefix=X}}")
        top, bottom = (source, drain) if symbol == PMOS else (drain, source)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, body)
        self.text(x + 60, y - 10, reason)

    def capacitor(self, x, y, symbol, name, plus, minus, value, reason):
        if symbol == MIM:
            attributes = f"name={name} model=cap_cmim w={value}u l={value}u m=1 spiceprefix=X"
        else:
            attributes = f"name={name} model=cparasitic C={value}f spiceprefix=X"
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.text(x + 40, y - 10, reason)

    def pin(self, x, y, kind, net):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{net} lab={net}}}")


def driver(sheet, x, y, name, control):
    """Break-before-make driver: on rises a delay after the control, falls with it."""
    slow, late, nand = f"{name}_slow", f"{name}_late", f"{name}_nand"
    on_b, on = f"{name}_on_b", f"{name}_on"
    sheet.mos(x, y, NMOS, f"M{name}_dn", slow, control, "VSS", "VSS", ("0.15u", DELAY_L),
              "long L starves the delay fall")
    sheet.mos(x, y + 100, PMOS, f"M{name}_dp", slow, control, "VDD", "VDD", ("0.3u", "0.13u"),
              "fast reset of the delay")
    sheet.mos(x + 300, y, NMOS, f"M{name}_dc", "VSS", slow, "VSS", "VSS", (DELAY_CAP, DELAY_CAP),
              "gate load sets the delay")
    sheet.mos(x + 600, y, NMOS, f"M{name}_ln", late, slow, "VSS", "VSS", ("0.15u", "0.13u"),
              "minimum")
    sheet.mos(x + 600, y + 100, PMOS, f"M{name}_lp", late, slow, "VDD", "VDD", ("0.3u", "0.13u"),
              "minimum")
    sheet.mos(x + 900, y, NMOS, f"M{name}_an", on_b, control, nand, "VSS", ("0.5u", "0.13u"),
              "gate of control")
    sheet.mos(x + 900, y + 100, NMOS, f"M{name}_bn", nand, late, "VSS", "VSS", ("0.5u", "0.13u"),
              "gate of delayed control")
    sheet.mos(x + 1200, y, PMOS, f"M{name}_ap", on_b, control, "VDD", "VDD", ("0.5u", "0.13u"),
              "fast turn-off path")
    sheet.mos(x + 1200, y + 100, PMOS, f"M{name}_bp", on_b, late, "VDD", "VDD", ("0.5u", "0.13u"),
              "fast turn-off path")
    sheet.mos(x + 1500, y, NMOS, f"M{name}_on", on, on_b, "VSS", "VSS", ("0.5u", "0.13u"),
              "drives the switch gates")
    sheet.mos(x + 1500, y + 100, PMOS, f"M{name}_op", on, on_b, "VDD", "VDD", ("1u", "0.13u"),
              "drives the switch gates")
    return on, on_b


def gate(sheet, x, y, name, a, b, on, on_b, n_size, p_size, reason):
    sheet.mos(x, y, NMOS, f"M{name}_n", a, on, b, "VSS", n_size, reason)
    sheet.mos(x, y + 100, PMOS, f"M{name}_p", b, on_b, a, "VDD", p_size, reason)


def ground(sheet, x, y, name, node, on, size, reason):
    """Switch to VSS. Thick oxide leaks about 50 times less than a stacked thin-oxide pair at
    ff_hot, and its source at VSS leaves it the whole gate drive."""
    sheet.mos(x, y, HV_NMOS, f"M{name}", node, on, "VSS", "VSS", size, reason)


def build():
    sheet = Sheet()

    # ---- Ports, in subcircuit order
    ports = [("VREF", "ipin"), ("X", "iopin")]
    ports += [(f"CTL{i}", "ipin") for i in range(30)]
    ports += [("VDD", "iopin"), ("VSS", "iopin")]
    for index, (net, kind) in enumerate(ports):
        sheet.pin(-600, index * 40, kind, net)

    # ---- Units, plate parasitics and wires
    for unit in range(1, UNITS + 1):
        x = unit * 600
        top, bottom = f"T{unit}", ("VSS" if unit == UNITS else f"B{unit}")
        for half in "ab":
            sheet.capacitor(x + (0 if half == "a" else 150), -800, MIM, f"C{unit}{half}", top, bottom,
                            C1_HALF_UM if unit == 1 else UNIT_HALF_UM,
                            "half of C1, less X's load" if unit == 1 else "half of a 4 pF unit, common centroid")
        join = JOIN_UM.get(unit, JOIN_DEFAULT_UM)
        sheet.capacitor(x, -600, WIRE, f"Cwt{unit}", top, "VSS", wire_ff(join),
                        f"top plate wire, {join} um")
        if unit < UNITS:
            sheet.capacitor(x + 150, -600, WIRE, f"Cpb{unit}", bottom, "VSS", BOTTOM_PLATE_FF,
                            "Metal5 bottom plates of both halves")
            sheet.capacitor(x + 300, -600, WIRE, f"Cwb{unit}", bottom, "VSS", wire_ff(join),
                            f"bottom plate wire, {join} um")
    for node in range(1, 6):
        sheet.capacitor(node * 600, -400, WIRE, f"Cwn{node}", f"N{node}", "VSS", wire_ff(CHAIN_UM),
                        f"chain wire, {CHAIN_UM} um")
    sheet.capacitor(0, -400, WIRE, "Cwx", "X", "VSS", wire_ff(X_UM), f"X wire to the comparator, {X_UM} um")

    # ---- Drivers and switches
    for row, (index, name, kind) in enumerate(CONTROLS):
        y = row * 300
        on, on_b = driver(sheet, 0, y, name, f"CTL{index}")
        x = 2000
        if name == "reset":
            ground(sheet, x, y, "reset_x", "X", on, RESET_X_N, "X and C1 emptied in one cycle, X held under 32 fF")
            for unit in range(1, UNITS + 1):
                ground(sheet, x + unit * 300, y, f"reset_t{unit}", f"T{unit}", on, RESET_N,
                       "empties the unit in one cycle")
        elif name == "pre":
            gate(sheet, x, y, "pre", "VREF", "T1", on, on_b, CHAIN_N, PRE_P,
                 "charges C1 straight from VREF, 6 tau within the cycle at ss_cold")
        elif name.startswith("gnd"):
            unit = int(name[3:])
            ground(sheet, x, y, name, f"B{unit}", on, GROUND_N, "sharing tau at ss_cold with two in series")
        elif name.startswith("top"):
            unit = int(name[3:])
            p_size = HIGH_P if unit == 1 else CHAIN_P
            reason = "carries X up to 0.8 V" if unit == 1 else "chain TG, minimum L, which leaks least in this kit"
            gate(sheet, x, y, name, f"T{unit}", chain(unit - 1), on, on_b, CHAIN_N, p_size, reason)
        elif name.startswith("bot"):
            unit = int(name[3:])
            gate(sheet, x, y, name, f"B{unit}", chain(unit), on, on_b, CHAIN_N, CHAIN_P,
                 "chain TG, minimum L, which leaks least in this kit")
        elif name.startswith("byp"):
            unit = int(name[3:])
            gate(sheet, x, y, name, chain(unit - 1), chain(unit), on, on_b, CHAIN_N, CHAIN_P,
                 "chain TG, minimum L, which leaks least in this kit")
        elif name.startswith("share"):
            unit = int(name[5:])
            n_size, p_size = (SHARE_HIGH_N, SHARE_HIGH_P) if unit == 1 else (CHAIN_N, CHAIN_P)
            gate(sheet, x, y, name, f"T{unit}", f"T{unit + 1}", on, on_b, n_size, p_size,
                 "sharing tau with two grounds in series, ss_cold at 0.4 V for share1")

    # ---- Boost from each kept unit, stepped while bot is on and reset is off
    for row, (unit, side) in enumerate(BOOST_SIDE_UM.items()):
        y = (len(CONTROLS) + row) * 300
        step, stack = f"boost{unit}", f"boost{unit}_stack"
        sheet.mos(0, y, PMOS, f"Mboost{unit}_pa", stack, f"bot{unit}_on_b", "VREF", "VREF",
                  ("0.6u", "0.13u"), "NOR from VREF, settles within a cycle")
        sheet.mos(300, y, PMOS, f"Mboost{unit}_pb", step, "reset_on", stack, "VREF",
                  ("0.6u", "0.13u"), "NOR from VREF, settles within a cycle")
        sheet.mos(600, y, NMOS, f"Mboost{unit}_na", step, f"bot{unit}_on_b", "VSS", "VSS",
                  ("0.3u", "0.13u"), "minimum")
        sheet.mos(900, y, NMOS, f"Mboost{unit}_nb", step, "reset_on", "VSS", "VSS",
                  ("0.3u", "0.13u"), "minimum")
        sheet.capacitor(1200, y, MIM, f"Cboost{unit}", f"B{unit}", step, side,
                        "boost of the unit below, set from the all-ones trial levels at tt")

    header = [
        "v {xschem version=3.4.6 file_version=1.2}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        "T {Generated by cells/gen_array.py; edit the script, not this file} -600 -1000 0 0 0.4 0.4 {}",
    ]
    OUTPUT.write_text("\n".join(header + sheet.lines) + "\n")


if __name__ == "__main__":
    build()
