#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# gen_array.py    Types out the unit-capacitor array schematic
# ------------------------------------------------------------------------------------------

"""Write cells/hutsar_array.sch: seven cap_cmim units, their switches, compensation and drivers.

Each unit is a column with its switches wired to its plates and chain nodes; the drivers and
the step-node gates sit in a block below and reach the switches by label.
Run: python3 cells/gen_array.py
"""

import textwrap

from kit_sheet import Sheet, mim, mos, save

UNITS = 7

# ---- Units ---------------------------------------------------------------------------------

# The kit's Magic generator draws cap_cmim up to 30 um a side, so each 4 pF unit is four square
# quarters, placed common-centroid in the layout.
UNIT_QUARTER_UM = 25.79
# C1 is precharged and shares with C2 while X hangs on its top plate. X's load (comparator input,
# wire, switch junctions and its compensation capacitors, about 100 fF at tt) would take part in
# that share and lift level 1, so each quarter of C1 is smaller by a quarter of that capacitance.
C1_QUARTER_UM = 23.04
QUARTERS = "abcd"

# ---- Compensation ----------------------------------------------------------------------------

# Every trial lifts the floating islands of the stack, and each island's parasitic takes its
# charge through all the units below it, so the loss is quadratic in the bits. Step node S<w>
# rises from 0 to VREF while unit w is in the stack, and a capacitor from an island to it puts
# back the charge that the island's parasitic takes as unit w lifts it. Island B<a> is afloat
# only while unit a is kept, so its capacitors act in the upper codes alone. The capacitors
# here are MIM and follow the MIM corner. The islands' wiring and junctions do not, so part of
# their compensation, most of it on the bottom plates, is drawn as metal fingers in the layout
# (layout/hutsar_array.tcl), which no schematic device can stand for. Sizes in fF, from the minimax fit of
# model/fit_compensation.py on the extracted array over tt, ss_cold and ff_hot.
COMPENSATION_FF = {
    ("X", 1): 336.15, ("X", 2): 185.82, ("X", 3): 93.22, ("X", 4): 43.41, ("X", 5): 17.96,
    ("B1", 5): 2.17, ("B1", 6): 2.44, ("B4", 6): 7.46, ("B5", 6): 13.85,
}
STEP_UNITS = range(1, 7)
MIM_FF_PER_UM2 = 1.5
MIM_FF_PER_UM = 0.04

# ---- Switch sizes --------------------------------------------------------------------------

CHAIN_N = ("2u", "0.13u")
CHAIN_P = ("0.5u", "0.13u")
HIGH_P = ("8u", "0.13u")
PRE_P = ("10u", "0.13u")
SHARE_HIGH_N = ("6u", "0.13u")
SHARE_HIGH_P = ("2u", "0.13u")
GROUND_N = ("6u", "0.45u")
GROUND_DUMMY_N = ("3u", "0.45u")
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


def mim_side_um(value_ff):
    """Side of a square cap_cmim of the given capacitance, perimeter included."""
    perimeter = 4 * MIM_FF_PER_UM
    side = (-perimeter + (perimeter ** 2 + 4 * MIM_FF_PER_UM2 * value_ff) ** 0.5) / (2 * MIM_FF_PER_UM2)
    return round(side, 2)


def chain(i):
    return "X" if i == 0 else f"N{i}"


# ---- Drawing -------------------------------------------------------------------------------

TG_SPAN       = 280      # nmos to pmos of a transmission gate
NOTE_CHARS    = 30
CAP_PITCH     = 180
PAIR_PITCH    = 330
NOTE_RIGHT    = (55, 32)
DRIVER_PITCH  = (1800, 600)
STEP_PITCH    = 700

# rows of the array, top down
ROW_SHARE     = -150
RAIL_TOP      = 0
ROW_TOP       = 120
RAIL_BOTTOM   = 300
ROW_BOTTOM    = 450
RAIL_COMP     = 650
ROW_COMP      = 750
ROW_BYPASS    = 950
DRIVERS_Y     = 1600
DRIVER_LINES  = ("reset", "gnd", "top", "bot", "byp", "share")


def note(words):
    return textwrap.fill(words, NOTE_CHARS)


def transistor(sheet, kind, x, y, name, drain, gate, source, size, reason, labels=("G", "B"),
               bulk=None, note_at=(-40, 65)):
    device = mos(kind, name, drain, gate, source, *size, 1, note(reason), bulk)
    return sheet.place(device, x, y, labels=labels, note=note_at)


def capacitor(sheet, x, y, device, label_bottom=True):
    """Capacitor at (x, y); returns its top and bottom pin points."""
    bottom = {"cmim": "MINUS", "cpara": "c1"}[device[0]]
    points = sheet.place(device, x, y, labels=[bottom] if label_bottom else [], note=(15, 35))
    return (x, y - 30), points[bottom]


def rail(sheet, net, y, taps, extra=()):
    """Horizontal rail at y over the taps, each joined to it by a vertical wire."""
    xs = [x for x, _ in taps] + list(extra)
    sheet.join(net, (min(xs), y), (max(xs), y))
    for x, tap_y in taps:
        if tap_y != y:
            sheet.join(net, (x, tap_y), (x, y))


def gate(sheet, x, y, name, a, b, on, on_b, n_size, p_size, reason):
    """Transmission gate with a on its top pins and b on its bottom pins. Returns the ends of
    the wires that join the tops and the bottoms, nmos end first."""
    n = transistor(sheet, "nmos", x, y, f"M{name}_n", a, on, b, n_size, reason, note_at=None)
    p = transistor(sheet, "pmos", x + TG_SPAN, y, f"M{name}_p", b, on_b, a, p_size, reason, note_at=None)
    top = (n["D"][0], y - 50), (p["S"][0], y - 50)
    bottom = (n["S"][0], y + 50), (p["D"][0], y + 50)
    sheet.join(a, n["D"], *top, p["S"])
    sheet.join(b, n["S"], *bottom, p["D"])
    sheet.text(x + 40, y + 60, note(reason))
    return top, bottom


def ground(sheet, x, y, name, node, on, size, reason):
    """Switch to VSS. Thick oxide leaks about 50 times less than a stacked thin-oxide pair at
    ff_hot, and its source at VSS leaves it the whole gate drive."""
    return transistor(sheet, "hv_nmos", x, y, f"M{name}", node, on, "VSS", size, reason,
                      labels=("G", "S", "B"))


# ---- Array ---------------------------------------------------------------------------------


def compensation(sheet, x, island, unit, value):
    """Capacitor from an island to step node S<unit>; returns its top pin."""
    side = mim_side_um(value)
    top, _ = capacitor(sheet, x, ROW_COMP, mim(f"Cc_{island}_{unit}", island, f"S{unit}", f"{side}u",
                                               note(f"{value} fF from the fit")))
    return [top]


def island_x(sheet, left):
    """X's reset and compensation on a rail from the X port; returns the X bus."""
    sheet.text(left, ROW_SHARE - 150, "island X, comparator input", 0.4)
    taps = [ground(sheet, left + 250, ROW_COMP, "reset_x", "X", "reset_on", RESET_X_N,
                   "X and C1 emptied in one cycle, X held under 32 fF")["D"]]
    x = left + 450
    for (island, unit), value in COMPENSATION_FF.items():
        if island == "X":
            taps += compensation(sheet, x, island, unit, value)
            x += PAIR_PITCH
    bus = x + 150
    rail(sheet, "X", RAIL_COMP, taps, extra=(left + 40, bus))
    sheet.label(bus, ROW_TOP + 50, "X")
    return bus


def dummy(sheet, x, unit):
    """Half-size shorted dummy on B<unit> and the inverter that drives it; returns its taps."""
    # A chained unit's bottom plate floats as its ground switch opens, and takes half of that
    # switch's channel charge, a fixed error for every chained unit. The dummy's gate comes from
    # a local inverter so that it turns on only as the switch turns off.
    name, on, drive, plate = f"gnd{unit}", f"gnd{unit}_on", f"gnd{unit}_dummy", f"B{unit}"
    y = ROW_BOTTOM
    p = transistor(sheet, "pmos", x, y - 50, f"M{name}_ip", drive, on, "VDD", ("0.6u", "0.13u"),
                   "minimum", labels=("S", "B"), note_at=(55, -45))
    n = transistor(sheet, "nmos", x, y + 50, f"M{name}_in", drive, on, "VSS", ("0.3u", "0.13u"),
                   "minimum", labels=("S", "B"))
    sheet.join(on, p["G"], (x - 60, y - 50), (x - 60, y + 50), n["G"])
    sheet.join(on, (x - 60, y), (x - 80, y))
    sheet.label(x - 80, y, on)
    sheet.join(drive, p["D"], n["D"])
    shorted = transistor(sheet, "hv_nmos", x + 200, y, f"M{name}_dummy", plate, drive, plate,
                         GROUND_DUMMY_N, "half-size dummy, shorted", labels=("B",))
    sheet.join(drive, (x + 20, y), shorted["G"])
    sheet.label(x + 20, y, drive, right=True)
    source_x, _ = shorted["S"]
    sheet.join(plate, shorted["S"], (source_x, y + 50), (source_x + 90, y + 50),
               (source_x + 90, RAIL_BOTTOM))
    return [shorted["D"]]


def unit_column(sheet, unit, left):
    """Unit <unit> with the switches on its plates, right of chain bus <left>; returns the
    position of the next bus."""
    top_plate = f"T{unit}"
    bottom_plate = "VSS" if unit == UNITS else f"B{unit}"
    chained = unit < UNITS - 1
    pairs = [(w, value) for (island, w), value in COMPENSATION_FF.items() if island == bottom_plate]

    # columns of the bottom-plate rows
    x_ground = left + 200
    x_plates = x_ground + (750 if chained else 250)
    x_spur = max(x_plates + 2 * CAP_PITCH, x_ground + len(pairs) * PAIR_PITCH)
    x_bottom = x_spur + 160
    right = left + 1530
    if chained:
        right = max(right, x_bottom + TG_SPAN + 250)

    sheet.text(left + 130, ROW_SHARE - 150, f"unit {unit}, C{unit}", 0.4)

    # sharing switch from the unit before, or the precharge of C1
    if unit == 1:
        (top, _), (bottom, _) = gate(sheet, left + 130, ROW_SHARE, "pre", "VREF", "T1", "pre_on",
                                     "pre_on_b", CHAIN_N, PRE_P,
                                     "charges C1 straight from VREF, 6 tau within the cycle at ss_cold")
        sheet.label(*top, "VREF")
    else:
        share = unit - 1
        n_size, p_size = (SHARE_HIGH_N, SHARE_HIGH_P) if share == 1 else (CHAIN_N, CHAIN_P)
        (top, _), (bottom, _) = gate(sheet, left + 130, ROW_SHARE, f"share{share}", f"T{share}",
                                     top_plate, f"share{share}_on", f"share{share}_on_b", n_size, p_size,
                                     "sharing tau with two grounds in series, ss_cold at 0.4 V for share1")
        sheet.join(f"T{share}", top, (left - 90, top[1]), (left - 90, RAIL_TOP))
    top_taps, bottom_taps = [bottom], []

    # top plate: top switch, reset and the four quarters
    if unit < UNITS:
        p_size = HIGH_P if unit == 1 else CHAIN_P
        reason = ("carries X up to 0.8 V" if unit == 1
                  else "chain TG, minimum L, which leaks least in this kit")
        (top, _), (bottom, _) = gate(sheet, left + 130, ROW_TOP, f"top{unit}", top_plate,
                                     chain(unit - 1), f"top{unit}_on", f"top{unit}_on_b", CHAIN_N, p_size,
                                     reason)
        top_taps.append(top)
        sheet.join(chain(unit - 1), bottom, (left, bottom[1]))
        sheet.join(chain(unit - 1), (left, ROW_TOP + 50), (left, ROW_BYPASS + (50 if unit > 1 else -50)))
    top_taps.append(ground(sheet, left + 640, ROW_TOP, f"reset_t{unit}", top_plate, "reset_on", RESET_N,
                           "empties the unit in one cycle")["D"])
    for quarter, x in zip(QUARTERS, range(left + 820, left + 1400, CAP_PITCH)):
        side, reason = ((C1_QUARTER_UM, "quarter of C1, less X's load") if unit == 1
                        else (UNIT_QUARTER_UM, "quarter of a 4 pF unit, common centroid"))
        plates = mim(f"C{unit}{quarter}", top_plate, bottom_plate, f"{side}u", note(reason))
        top, bottom = capacitor(sheet, x, ROW_TOP, plates, label_bottom=False)
        top_taps.append(top)
        bottom_taps.append(bottom)
    rail(sheet, top_plate, RAIL_TOP, top_taps, extra=[right - 90] if unit < UNITS else [])
    sheet.label(min(x for x, _ in top_taps), RAIL_TOP, top_plate)

    if unit == UNITS:
        rail(sheet, "VSS", RAIL_BOTTOM, bottom_taps, extra=[left + 1280])
        sheet.label(left + 1280, RAIL_BOTTOM, "VSS", right=True)
        return right

    # bottom plate: ground switch and dummy
    bottom_taps.append(ground(sheet, x_ground, ROW_BOTTOM, f"gnd{unit}", bottom_plate,
                              f"gnd{unit}_on", GROUND_N, "sharing tau at ss_cold with two in series")["D"])
    if chained:
        bottom_taps += dummy(sheet, x_ground + 290, unit)

    # compensation of the island, on a spur of the bottom rail
    spur = []
    if pairs:
        taps = []
        for index, (w, value) in enumerate(pairs):
            taps += compensation(sheet, x_ground + index * PAIR_PITCH, bottom_plate, w, value)
        rail(sheet, bottom_plate, RAIL_COMP, taps, extra=[x_spur])
        sheet.join(bottom_plate, (x_spur, RAIL_BOTTOM), (x_spur, RAIL_COMP))
        spur = [x_spur]

    # bottom switch and bypass to chain node N<unit>, the bus on the right
    if chained:
        (top, _), (_, corner) = gate(sheet, x_bottom, ROW_BOTTOM, f"bot{unit}", bottom_plate,
                                     chain(unit), f"bot{unit}_on", f"bot{unit}_on_b", CHAIN_N, CHAIN_P,
                                     "chain TG, minimum L, which leaks least in this kit")
        bottom_taps.append(top)
        sheet.join(chain(unit), corner, (right, corner[1]))
        (top, _), (_, corner) = gate(sheet, left + 130, ROW_BYPASS, f"byp{unit}", chain(unit - 1),
                                     chain(unit), f"byp{unit}_on", f"byp{unit}_on_b", CHAIN_N, CHAIN_P,
                                     "chain TG, minimum L, which leaks least in this kit")
        sheet.join(chain(unit - 1), top, (left, top[1]))
        sheet.join(chain(unit), corner, (right, corner[1]))
    rail(sheet, bottom_plate, RAIL_BOTTOM, bottom_taps, extra=spur)
    sheet.label(min(x for x, _ in bottom_taps), RAIL_BOTTOM, bottom_plate)
    if chained:
        sheet.label(right, ROW_TOP + 50, chain(unit))
    return right


# ---- Drivers and step nodes ----------------------------------------------------------------


def driver_origin(row):
    """Place of a control's driver: one row of the block per kind of switch, by unit."""
    _, name, _ = CONTROLS[row]
    kind = name.rstrip("0123456789")
    line = DRIVER_LINES.index("reset" if kind == "pre" else kind)
    column = int(name[len(kind):]) - 1 if kind in DRIVER_LINES[1:] else ["reset", "pre"].index(kind)
    return column * DRIVER_PITCH[0], DRIVERS_Y + line * DRIVER_PITCH[1]


def driver(sheet, x, y, name, control):
    """Break-before-make driver: on rises a delay after the control, falls with it. The
    control's port sits at (x, y + 180) and the VDD rail at y."""
    slow, late, nand = f"{name}_slow", f"{name}_late", f"{name}_nand"
    on_b, on = f"{name}_on_b", f"{name}_on"
    middle, p_row, n_row, stack_row, vss = y + 180, y + 100, y + 260, y + 350, y + 440
    x_delay, x_cap, x_late, x_nand, x_stack, x_out = x + 200, x + 460, x + 720, x + 980, x + 1200, x + 1460
    weak_p, weak_n, starved = ("0.3u", "0.13u"), ("0.15u", "0.13u"), ("0.15u", DELAY_L)
    load, logic, drive = (DELAY_CAP, DELAY_CAP), ("0.5u", "0.13u"), ("1u", "0.13u")
    devices = {
        # key   x        row        drain  gate     source  size     reason
        "dp": (x_delay, p_row,     slow,  control, "VDD",  weak_p,  "fast reset of the delay"),
        "dn": (x_delay, n_row,     slow,  control, "VSS",  starved, "long L starves the delay fall"),
        "dc": (x_cap,   n_row,     "VSS", slow,    "VSS",  load,    "gate load sets the delay"),
        "lp": (x_late,  p_row,     late,  slow,    "VDD",  weak_p,  "minimum"),
        "ln": (x_late,  n_row,     late,  slow,    "VSS",  weak_n,  "minimum"),
        "bp": (x_nand,  p_row,     on_b,  late,    "VDD",  logic,   "fast turn-off path"),
        "ap": (x_stack, p_row,     on_b,  control, "VDD",  logic,   "fast turn-off path"),
        "an": (x_stack, n_row,     on_b,  control, nand,   logic,   "gate of control"),
        "bn": (x_stack, stack_row, nand,  late,    "VSS",  logic,   "gate of delayed control"),
        "op": (x_out,   p_row,     on,    on_b,    "VDD",  drive,   "drives the switch gates"),
        "on": (x_out,   n_row,     on,    on_b,    "VSS",  logic,   "drives the switch gates"),
    }
    labelled = {"dc": ("D", "B"), "ap": ("G", "B"), "an": ("G", "B")}
    pins = {}
    for key, (px, py, drain, gate_net, source, size, reason) in devices.items():
        kind = "pmos" if key.endswith("p") else "nmos"
        pins[key] = transistor(sheet, kind, px, py, f"M{name}_{key}", drain, gate_net, source, size, reason,
                               labels=labelled.get(key, ("B",)), note_at=NOTE_RIGHT)
    sheet.text(x, y - 70, f"{name} driver, {control}", 0.3)

    # control into the delay inverter, its output into the load and the delayed copy
    sheet.join(control, (x + 40, middle), (x_delay - 40, middle))
    sheet.join(control, pins["dp"]["G"], (x_delay - 40, p_row), (x_delay - 40, n_row), pins["dn"]["G"])
    sheet.join(slow, pins["dp"]["D"], pins["dn"]["D"])
    sheet.join(slow, (x_delay + 20, middle), (x_late - 40, middle))
    sheet.join(slow, (x_cap - 60, middle), (x_cap - 60, n_row), pins["dc"]["G"])
    sheet.join(slow, pins["lp"]["G"], (x_late - 40, p_row), (x_late - 40, n_row), pins["ln"]["G"])
    sheet.label(x_late - 40, middle, slow)

    # delayed copy into the NAND
    sheet.join(late, pins["lp"]["D"], pins["ln"]["D"])
    sheet.join(late, (x_late + 20, middle), (x_nand - 40, middle))
    sheet.join(late, pins["bp"]["G"], (x_nand - 40, p_row), (x_nand - 40, stack_row), pins["bn"]["G"])
    sheet.label(x_nand - 40, middle, late)
    sheet.join(nand, pins["an"]["S"], pins["bn"]["D"])
    sheet.label(*pins["bn"]["D"], nand, right=True)

    # NAND output into the output inverter
    sheet.join(on_b, pins["ap"]["D"], pins["an"]["D"])
    sheet.join(on_b, pins["bp"]["D"], (x_nand + 20, middle), (x_nand + 240, middle), (x_out - 40, middle))
    sheet.join(on_b, pins["op"]["G"], (x_out - 40, p_row), (x_out - 40, stack_row + 20))
    sheet.join(on_b, (x_out - 40, n_row), pins["on"]["G"])
    sheet.label(x_out - 40, stack_row + 20, on_b)
    sheet.join(on, pins["op"]["D"], pins["on"]["D"])
    sheet.join(on, (x_out + 20, middle), (x_out + 120, middle))
    sheet.label(x_out + 120, middle, on, right=True)

    # supplies
    for net, rail_y, keys in (("VDD", y, ("dp", "lp", "bp", "ap", "op")),
                              ("VSS", vss, ("dn", "dc", "ln", "bn", "on"))):
        rail(sheet, net, rail_y, [pins[key]["S"] for key in keys], extra=[x_delay - 80])
        sheet.label(x_delay - 80, rail_y, net)


def step_gate(sheet, x, y, unit):
    """Gate of step node S<unit>, a NOR from VREF; VDD and VREF rails at y, VSS below."""
    step = f"S{unit}"
    held, between, stack = f"{step}_held", f"{step}_hs", f"{step}_nor"
    x_hold, x_step = x + 100, x + 620
    pitch, held_row, output_row, down_row, vss = 110, y + 340, y + 390, y + 460, y + 540
    pull_up = "stack of three from VREF, S2 with 130 fF settles in 6 ns at ss_cold"
    pull_down = "pulls S to ground within a ns"
    sheet.text(x, y - 70, f"step node {step}", 0.3)
    ground_taps = []

    if unit < UNITS - 1:
        # S<w> rises as top<w> closes and falls as byp<w> or reset closes. Between top<w>
        # opening and byp<w> closing the raw bypass control holds it high, so a dropped unit's
        # charge never meets a grounded plate.
        raw, closed = f"CTL{18 + unit}", f"top{unit}_on"
        p_size, n_size = ("1u", "0.13u"), ("0.3u", "0.13u")
        hp1 = transistor(sheet, "pmos", x_hold, y + 100, f"M{step}_hp1", between, closed, "VDD", p_size,
                         "minimum NOR", note_at=None)
        hp2 = transistor(sheet, "pmos", x_hold, y + 100 + pitch, f"M{step}_hp2", held, raw, between, p_size,
                         "minimum NOR", note_at=None)
        hn1 = transistor(sheet, "nmos", x_hold, down_row, f"M{step}_hn1", held, closed, "VSS", n_size,
                         "minimum NOR", note_at=None)
        hn2 = transistor(sheet, "nmos", x_hold + 220, down_row, f"M{step}_hn2", held, raw, "VSS", n_size,
                         "minimum NOR", note_at=None)
        sheet.text(x_hold + 110, y + 140, "minimum NOR")
        sheet.join(between, hp1["D"], hp2["S"])
        sheet.label(*hp2["S"], between, right=True)
        sheet.join(held, hp2["D"], hn1["D"])
        sheet.join(held, hn2["D"], (hn2["D"][0], held_row))
        sheet.join(held, (x_hold + 20, held_row), (x_step - 40, held_row))
        sheet.label(x_step - 40, held_row, held)
        rail(sheet, "VDD", y, [hp1["S"]], extra=[x_hold - 60])
        sheet.label(x_hold - 60, y, "VDD")
        ground_taps += [hn1["S"], hn2["S"]]
        ups = [("p1", f"{stack}1", "reset_on", "VREF"),
               ("p2", f"{stack}2", f"byp{unit}_on", f"{stack}1"),
               ("p3", step, held, f"{stack}2")]
        downs = [("n3", held), ("n1", "reset_on"), ("n2", f"byp{unit}_on")]
    else:
        # The last trial unit is never dropped, so S6 follows top6 and reset alone.
        pull_up = "NOR from VREF, settles within a few ns at ss_cold"
        ups = [("p1", stack, "reset_on", "VREF"), ("p2", step, f"top{unit}_on_b", stack)]
        downs = [("n1", "reset_on"), ("n2", f"top{unit}_on_b")]

    # pull-up stack from VREF, pull-downs side by side
    uppers, lowers = [], []
    for row, (key, drain, gate_net, source) in enumerate(ups):
        uppers.append(transistor(sheet, "pmos", x_step, y + 100 + pitch * row, f"M{step}_{key}", drain,
                                 gate_net, source, ("2u", "0.13u"), pull_up, bulk="VREF", note_at=None,
                                 labels=("B",) if gate_net == held else ("G", "B")))
    for (_, drain, _, _), upper, lower in zip(ups, uppers, uppers[1:]):
        sheet.join(drain, upper["D"], lower["S"])
        sheet.label(*lower["S"], drain, right=True)
    for column, (key, gate_net) in enumerate(downs):
        lowers.append(transistor(sheet, "nmos", x_step + 220 * column, down_row, f"M{step}_{key}", step,
                                 gate_net, "VSS", ("0.5u", "0.13u"), pull_down, note_at=None,
                                 labels=("B",) if gate_net == held else ("G", "B")))
    if unit < UNITS - 1:
        sheet.join(held, uppers[-1]["G"], (x_step - 40, uppers[-1]["G"][1]), (x_step - 40, down_row),
                   lowers[0]["G"])
    sheet.text(x_step + 130, y + 150, note(pull_up))
    sheet.text(lowers[-1]["D"][0] + 60, down_row + 10, note(pull_down))

    # output
    end = lowers[-1]["D"][0] + 100
    sheet.join(step, uppers[-1]["D"], lowers[0]["D"])
    sheet.join(step, (x_step + 20, output_row), (end, output_row))
    for point in lowers[1:]:
        sheet.join(step, point["D"], (point["D"][0], output_row))
    sheet.label(end, output_row, step, right=True)

    # supplies
    rail(sheet, "VREF", y, [uppers[0]["S"]], extra=[x_step - 60])
    sheet.label(x_step - 60, y, "VREF")
    rail(sheet, "VSS", vss, ground_taps + [point["S"] for point in lowers], extra=[x_hold - 60])
    sheet.label(x_hold - 60, vss, "VSS")


# ---- Sheet ---------------------------------------------------------------------------------


def build():
    sheet = Sheet("gen_array.py", title=(0, ROW_SHARE - 400, 0.5))
    drivers = [driver_origin(row) for row in range(len(CONTROLS))]
    x_steps = max(x for x, _ in drivers) + DRIVER_PITCH[0] + 200

    # ports, in subcircuit order
    sheet.port("ipin", "VREF", -600, DRIVERS_Y)
    sheet.port("iopin", "X", 0, RAIL_COMP, mirror=True)
    for (index, _, _), (x, y) in zip(CONTROLS, drivers):
        sheet.port("ipin", f"CTL{index}", x, y + 180)
    sheet.port("iopin", "VDD", -600, DRIVERS_Y + 80, mirror=True)
    sheet.port("iopin", "VSS", -600, DRIVERS_Y + 160, mirror=True)

    # array, X at the left
    left = island_x(sheet, 0)
    for unit in range(1, UNITS + 1):
        left = unit_column(sheet, unit, left)

    # drivers and step nodes
    sheet.text(0, DRIVERS_Y - 250, "break-before-make drivers, one per control", 0.5)
    for (index, name, _), (x, y) in zip(CONTROLS, drivers):
        driver(sheet, x, y, name, f"CTL{index}")
    sheet.text(x_steps, DRIVERS_Y - 250, "step nodes of the compensation", 0.5)
    for row, unit in enumerate(STEP_UNITS):
        step_gate(sheet, x_steps, DRIVERS_Y + row * STEP_PITCH, unit)

    save(__file__, "hutsar_array", sheet.render())


if __name__ == "__main__":
    build()
