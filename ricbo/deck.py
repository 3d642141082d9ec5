from ricbo import stimulus

# Largest time step of every whole-macro transient. The sense latch regenerates in about
# 50 ps, and with ngspice's own step control (steps up to several hundred picoseconds) it
# resolved whole words the wrong way at some corners (doc/design_failures.rst, "Sense
# latch resolved at coarse time steps").
MAX_STEP = "0.05n"

INPUTS = ["we", "test", "a0", "a1", "a2", "a3"] + ["d%d" % bit for bit in range(stimulus.BITS)]


def macro(cycles, include, flip_column=None, flip_from=0, levels=None, launch=None):
    """Supplies, buffered stimulus, the macro and its Q loads."""
    levels = levels or stimulus.pins(cycles)
    if flip_column is not None:
        # Deliberate test case: one column's D is inverted from cycle flip_from on
        key = "d%d" % flip_column
        levels[key] = levels[key][:flip_from] + [not level for level in levels[key][flip_from:]]

    lines = [".csparam vddc={vdd}", ".include %s" % include, ""]
    lines.append("* SUPPLIES")
    lines.append("Vdd vdd 0 {vdd}")
    lines.append("Vbench vbench 0 {vdd}")
    lines.append("")

    # Every pin is driven by a kit buffer from an ideal PWL with 100 ps edges
    lines.append("* STIMULUS")
    lines.append("Vclk clk_ideal 0 %s" % stimulus.clock(len(cycles)))
    lines.append("Xbclk clk_ideal 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4")
    for name in INPUTS:
        lines.append("V%s %s_ideal 0 %s" % (name, name, stimulus.pwl(levels[name], launch=launch)))
        lines.append("Xb%s %s_ideal 0 0 vbench vbench %s sky130_fd_sc_hd__buf_2" % (name, name, name))
    lines.append("")

    lines.append("* MACRO")
    data = " ".join("d%d" % bit for bit in range(stimulus.BITS))
    outputs = " ".join("q%d" % bit for bit in range(stimulus.BITS))
    lines.append("Xdut vdd 0 clk we test a0 a1 a2 a3 %s %s ricbo" % (data, outputs))
    lines.append("")

    lines.append("* Q LOADS")
    for bit in range(stimulus.BITS):
        lines.append("Xload%d 0 q%d 0 0 vbench vbench load%d sky130_fd_sc_hd__dfxtp_1" % (bit, bit, bit))
    return "\n".join(lines) + "\n"
