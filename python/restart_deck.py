"""Generates benches/restart.sp, the warm-restart bench."""

import sys
from pathlib import Path

ROWS = 16
CYCLE = 20.0
CLEAR, RAMP, MAIN, WRITES, GAP = 6, 128, 4, 16, 2

# phase boundaries in cycles, each starting on a CLK fall
FIRST = 0
WRITE_START = FIRST + CLEAR + RAMP + MAIN
RESTART = WRITE_START + WRITES + GAP
END = RESTART + CLEAR + RAMP + MAIN

# Controller outputs change this long after CLK fall: the march's 100 ps logic delay and
# 100 ps bridge edge into the 500 ohm pin resistor.
LAUNCH = 0.25
PIN_EDGE = 0.08

# Column controls as (delay, 10-90% time) in ns at tt, from a run of the whole core (clock gate,
# input latches, timing block, decoder and array) from memory mode through one write and a
# PUF_REQ clear. At ss_cold every delay is 1.2 to 1.5 times longer.
# A write, after CLK rise
WRITE_RISE = {
    "pch_up": (0.59, 0.19), "we_up": (0.84, 0.23), "wl_up": (1.11, 0.28),
    "nclamp_down": (1.44, 0.22), "bst_up": (1.72, 0.21), "wl_down": (4.08, 0.17),
    "nclamp_up": (4.10, 0.25), "bst_down": (4.37, 0.20),
}
# and after the CLK fall that ends it
WRITE_FALL = {"we_down": (0.54, 0.19), "pch_down": (0.63, 0.22)}
# Latched data follow the pins while the core clock is low.
DIN_DELAY = 0.44

# The clear: precharge off, write enable and bit-line hold up after the CLK fall that raises CLR,
# every row up at the first access and held to the CLK fall that drops CLR. The rows then close
# first, and the drivers and the precharge follow when the delayed copy of CLR falls.
CLEAR_ENTRY = {"pch_up": (1.19, 0.22), "we_up": (1.18, 0.24), "blh_up": (1.29, 0.44)}
CLEAR_ROWS_UP = (1.07, 0.30)
CLEAR_EXIT = {"wl_down": (1.12, 0.16), "we_down": (3.46, 0.28), "pch_down": (3.67, 0.27),
              "blh_down": (3.78, 0.39)}

# VDDA starts from 0 V, held by the clamp until shortly before the first clear access. With the
# clamp off the operating point of the floating VDDA failed at ss_cold.
POWER_UP = 5.0

SETTLED = 10.0
CLEARED = 4.0


def ns(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "n"


def fall(cycle):
    return cycle * CYCLE


def rise(cycle):
    """CLK rises half a period into each cycle."""
    return cycle * CYCLE + CYCLE / 2


def pwl(initial, changes):
    """PWL text from a start level and (time, level, 10-90% time) steps."""
    points = [f"0 {initial}"]
    level = initial
    for time, new, edge in sorted(changes, key=lambda change: change[0]):
        ramp = edge / 0.8
        start = time - ramp / 2
        points.append(f"{ns(start)} {level} {ns(start + ramp)} {new}")
        level = new
    return "PWL(" + " ".join(points) + ")"


def step(time, level, timing):
    delay, edge = timing
    return (time + delay, level, edge)


def clear_span(first):
    """Clear accesses of one clear phase, and the cycle whose fall drops CLR."""
    return list(range(first, first + CLEAR)), first + CLEAR


def window(stop, span=SETTLED):
    """Mask of the last span ns before stop."""
    return f"(time ge {(stop - span) * 1e-9:.4e}) * (time le {stop * 1e-9:.4e})"


def cell(row, node):
    return f"v(xcol.xc{row}_{node})"


def drives(vdd):
    """Column controls, wordlines and header controls as PWL sources."""
    writes = [WRITE_START + row for row in range(ROWS)]
    first_accesses, first_exit = clear_span(FIRST)
    restart_accesses, restart_exit = clear_span(RESTART)

    # Reset holds CLR from power-up, so the first clear starts with the column already held.
    pch, we, blh = [], [], []
    for entry, exit_cycle in ((None, first_exit), (RESTART, restart_exit)):
        if entry is not None:
            pch.append(step(fall(entry), vdd, CLEAR_ENTRY["pch_up"]))
            we.append(step(fall(entry), vdd, CLEAR_ENTRY["we_up"]))
            blh.append(step(fall(entry), vdd, CLEAR_ENTRY["blh_up"]))
        pch.append(step(fall(exit_cycle), "0", CLEAR_EXIT["pch_down"]))
        we.append(step(fall(exit_cycle), "0", CLEAR_EXIT["we_down"]))
        blh.append(step(fall(exit_cycle), "0", CLEAR_EXIT["blh_down"]))

    nclamp, bst, din = [], [], []
    for row, cycle in enumerate(writes):
        pch += [step(rise(cycle), vdd, WRITE_RISE["pch_up"]),
                step(fall(cycle + 1), "0", WRITE_FALL["pch_down"])]
        we += [step(rise(cycle), vdd, WRITE_RISE["we_up"]),
               step(fall(cycle + 1), "0", WRITE_FALL["we_down"])]
        nclamp += [step(rise(cycle), "0", WRITE_RISE["nclamp_down"]),
                   step(rise(cycle), vdd, WRITE_RISE["nclamp_up"])]
        bst += [step(rise(cycle), vdd, WRITE_RISE["bst_up"]),
                step(rise(cycle), "0", WRITE_RISE["bst_down"])]
        din.append(step(fall(cycle), f"{{din{row}*vdd}}", (DIN_DELAY, PIN_EDGE)))
    # The controller takes DIN back to 0 with the PUF_REQ entry.
    din.append(step(fall(RESTART), "0", (DIN_DELAY, PIN_EDGE)))

    column = [
        ("pch_n", pwl(vdd, pch)),
        ("we", pwl(vdd, we)),
        ("clr", pwl(vdd, blh)),
        ("nclamp", pwl(vdd, nclamp)),
        ("bst", pwl("0", bst)),
        ("din", pwl("0", din)),
    ]

    wordlines = []
    for row in range(ROWS):
        changes = []
        for accesses, exit_cycle in ((first_accesses, first_exit), (restart_accesses, restart_exit)):
            changes += [step(rise(accesses[0]), vdd, CLEAR_ROWS_UP),
                        step(fall(exit_cycle), "0", CLEAR_EXIT["wl_down"])]
        changes += [step(rise(writes[row]), vdd, WRITE_RISE["wl_up"]),
                    step(rise(writes[row]), "0", WRITE_RISE["wl_down"])]
        wordlines.append((f"wl{row}", pwl("0", changes)))

    # PUF_REQ entry: header off and CLR up on one fall, clamp on from the next fall
    launch = (LAUNCH, PIN_EDGE)
    header = [
        ("hdr_n", pwl(vdd, [step(fall(WRITE_START - MAIN), "0", launch),
                            step(fall(RESTART), vdd, launch),
                            step(fall(END - MAIN), "0", launch)])),
        ("vclamp", pwl(vdd, [(POWER_UP, "0", PIN_EDGE),
                             step(fall(FIRST + 1), vdd, launch),
                             step(fall(first_exit), "0", launch),
                             step(fall(RESTART + 1), vdd, launch),
                             step(fall(restart_exit), "0", launch)])),
        ("ramp_en", pwl("0", [step(fall(first_exit), vdd, launch),
                              step(fall(WRITE_START - MAIN), "0", launch),
                              step(fall(restart_exit), vdd, launch),
                              step(fall(END - MAIN), "0", launch)])),
    ]
    return header, column, wordlines


def deck():
    first_end = fall(WRITE_START)
    written_end = fall(RESTART)
    first_clear_end = fall(FIRST + CLEAR)
    clear_end = fall(RESTART + CLEAR)
    end = fall(END)
    vdd = "{vdd}"
    nodes = " ".join(f"{cell(row, 'q')} {cell(row, 'qb')}" for row in range(ROWS))
    saves = f"save v(vdda) v(xcol.bl) v(xcol.blb) {nodes}"
    header, column, wordlines = drives(vdd)

    lines = [
        "warm restart, power-up state after the complement was written and the array restarted",
        "* generated by python/restart_deck.py, edit that and rerun it",
        "",
        "* data for each row's write, set by the control script from the first pass",
        ".param " + " ".join(f"din{row}=0" for row in range(ROWS)),
        "",
        "Vdd vdd 0 {vdd}",
        "",
        "* clock and controller outputs",
        "Vclk clk_src 0 PULSE(0 {vdd} 10n 80p 80p 9.92n 20n)",
        "Rclk clk_src clk 200",
    ]
    for name, wave in header:
        lines += [f"V{name} {name}_src 0 {wave}", f"R{name} {name}_src {name} 500"]

    lines += ["", "* column controls from the timing block, CLR is its bit-line hold"]
    for name, wave in column:
        lines += [f"V{name} {name}_src 0 {wave}", f"R{name} {name}_src {name} 300"]
    lines += ["Rsae sae 0 300"] + [f"Rcode{bit} code{bit} 0 300" for bit in range(3)]

    lines += ["", "* wordlines, every row open through each clear and one write"]
    for name, wave in wordlines:
        lines += [f"V{name} {name}_src 0 {wave}", f"R{name} {name}_src {name} 300"]

    names = " ".join(name for name, _ in wordlines)
    lines += [
        "",
        f"XCOL {names} pch_n sae we clr hold_n clamp plate0 plate1 plate2 din q vdd vdda 0 column",
        "XBANK we 0 clr bst nclamp code0 code1 code2 hold_n rhold_n clamp plate0 plate1 plate2 vdd 0 bank_driver",
        "XHDR clk ramp_en hdr_n vclamp vdda vdd 0 array_header",
        "",
        "* rest of the array on VDDA, 240 cells and the 16 replica cells, 256/272 of the header's 0.8 pF estimate",
        "* Only this column's cells drain VDDA in the first clear access, so VDDA is still about 0.66 V when",
        "* the clamp turns on at tt, against about 0.33 V in the core.",
        "Cw_vdda vdda 0 0.75p",
        "* wordline, the other 16 cells on the row and 55 um of Metal1",
    ]
    lines += [f"Cw_wl{row} wl{row} 0 20f" for row in range(ROWS)]
    lines += [
        "* PCH_N, precharge gates of the other 15 columns and the replica, 60 um of wire",
        "Cw_pch pch_n 0 35f",
        "* WE and the bit-line hold, pull-down gates of the other 15 write drivers and 60 um of wire",
        "Cw_we we 0 55f",
        "Cw_clr clr 0 30f",
        "* NCLAMP and BST, the wire to the bank driver",
        "Cw_nclamp nclamp 0 2f",
        "Cw_bst bst 0 2f",
        "* plates, the other 15 banks and the replica's (16, 32 and 64 units of 6.3 fF) and 45 um of wire",
        "Cw_plate0 plate0 0 113f",
        "Cw_plate1 plate1 0 214f",
        "Cw_plate2 plate2 0 415f",
        "* clamp and hold gates of the other 15 columns and the replica, 45 um of wire each",
        "Cw_clamp clamp 0 60f",
        "Cw_hold hold_n 0 40f",
        "Cw_rhold rhold_n 0 2f",
        "* output pin and its wire",
        "Cw_q q 0 3f",
        "",
        "* The configuration's reltol of 1e-4 stands. At 1e-3 the kick of the closing wordlines came out up to",
        "* 1 mV apart in two identical clears, which is as much as decides a marginal cell.",
        "* Steps are held to 1 ns. A storage node's charge is below the truncation check's floor, so at ss,",
        "* 1.32 V and -20 C a 1.5 ns step across a cell's regeneration in the ramp landed it in the wrong",
        "* state. A lower chgtol instead doubled the iterations and stopped another sample.",
        ".control",
        "set num_threads=1",
        saves,
        "",
        "* first start-up alone, to learn the states",
        f"tran 1n {ns(first_end)} 0 1n",
        f"let late = {window(first_end)}",
    ]
    for row in range(ROWS):
        lines += [
            f"let din{row} = mean(({cell(row, 'q')} - {cell(row, 'qb')}) * late) lt 0",
            f"set din{row} = $&din{row}",
            f"alterparam din{row} = $&din{row}",
        ]

    lines += [
        "",
        "* The mismatch draw survives reset, so the first start-up repeats here. Reset also",
        "* forgets the save list.",
        "reset",
        saves,
        f"tran 1n {ns(end)} 0 1n",
        "rusage traniter",
        f"let first = {window(first_end)}",
        f"let written = {window(written_end)}",
        f"* Residue is read in the last {CLEARED:g} ns of each clear phase, with every row still open.",
        f"let prior = {window(first_clear_end, CLEARED)}",
        f"let cleared = {window(clear_end, CLEARED)}",
        f"let second = {window(end)}",
        "* PUF_REQ entry to 10 ns past its clear, and both ramps and main phases with the bit-lines precharged",
        f"let entry = {window(clear_end + SETTLED, clear_end + SETTLED - written_end)}",
        f"let ramps = {window(first_end, first_end - first_clear_end - SETTLED)} + {window(end, end - clear_end - SETTLED)}",
        "let flips = 0",
        "let unwritten = 0",
        "let differ = 0",
        "let residue = 0",
        "let shift = 0",
        "let excess = -1",
        "let entry_excess = 0",
        "let ramp_excess = 0",
    ]
    for row in range(ROWS):
        split = f"({cell(row, 'q')} - {cell(row, 'qb')})"
        lines += [
            f"let before = mean({split} * first) gt 0",
            f"let after = mean({split} * second) gt 0",
            "let flips = flips + (before ne after)",
            f"let differ = differ + (before eq $din{row})",
            f"let unwritten = unwritten + ((mean({split} * written) gt 0) ne $din{row})",
        ]
        for node in ("q", "qb"):
            lines += [
                f"let level = vecmax(abs({cell(row, node)}) * cleared)",
                "let residue = (residue + level + abs(residue - level)) / 2",
                f"let above = {cell(row, node)} - v(vdda)",
                "let level = vecmax(above)",
                "let excess = (excess + level + abs(excess - level)) / 2",
                "let level = vecmax(above * entry)",
                "let entry_excess = (entry_excess + level + abs(entry_excess - level)) / 2",
                "let level = vecmax(above * ramps)",
                "let ramp_excess = (ramp_excess + level + abs(ramp_excess - level)) / 2",
            ]
        lines += [
            f"let moved = mean({split} * cleared) / mean(cleared) - mean({split} * prior) / mean(prior)",
            "let shift = (shift + abs(moved) + abs(shift - abs(moved))) / 2",
            "if before ne after",
            "  let moved_mv = 1000 * moved",
            f'  echo "row {row} flipped, its split after the clear moved $&moved_mv mV"',
            "end",
        ]
    lines += [
        "let written_cells = 16 - unwritten",
        "let residue_mv = 1000 * residue",
        "let shift_mv = 1000 * shift",
        "let excess_mv = 1000 * excess",
        "let restart_clear_excess_mv = 1000 * entry_excess",
        "let ramp_excess_mv = 1000 * ramp_excess",
        'echo "restart_flips = $&flips"',
        'echo "restart_residue_mv = $&residue_mv"',
        'echo "restart_shift_mv = $&shift_mv"',
        'echo "restart_written = $&written_cells"',
        'echo "restart_repeat_errors = $&differ"',
        'echo "excess_mv = $&excess_mv"',
        'echo "restart_clear_excess_mv = $&restart_clear_excess_mv"',
        'echo "ramp_excess_mv = $&ramp_excess_mv"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    target = Path(__file__).resolve().parents[1] / "benches" / "restart.sp"
    target.write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
