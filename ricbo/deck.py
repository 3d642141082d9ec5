from ricbo import stimulus, waveform

# STEP CONTROL
# ngspice cuts its step and its integration order at every breakpoint, so a PWL source with
# a corner every few picoseconds over a window forces fine steps there, and its own step
# control, under a loose bound, takes the rest of the cycle. The windows are measured from
# each rising clock edge and must hold every sense firing and every kick at every corner;
# the benches' post-scripts fail a run whose edge falls outside them.
SENSE_STEP_PS = 5.0             # half the sense latch's regeneration time constant (about 10 ps)
SENSE_WINDOW_NS = (0.6, 2.6)    # SAE rise and the latch's decision
STRESS_STEP_PS = 10.0           # half a boosted cell's regeneration time constant
STRESS_WINDOW_NS = (1.0, 4.0)   # the kick and the opening of the stress window
DECISION_NS = 0.5               # room after SAE for the latch to resolve inside its window
OPENING_NS = 1.0                # room after the kick for the stress window to open
KICK_THRESHOLD_V = 0.1          # VDDWL this far above VDD marks a kick
LOOSE_STEP_NS = 0.2             # largest step outside the windows

INPUTS = ["we", "test", "a0", "a1", "a2", "a3"] + ["d%d" % bit for bit in range(stimulus.BITS)]


class Windows:
    """Fine-step windows of a run, in ns, for a list of cycles and a step scale (1, or 0.5
    for the convergence rerun)."""

    def __init__(self, cycles=None, count=None, scale=1.0, every_cycle=False):
        if cycles is None and count is None:
            raise ValueError("give the cycles or their count")
        self.scale = scale
        self.sense = []
        self.stress = []
        total = len(cycles) if cycles is not None else count
        for index in range(total):
            rise = stimulus.rise_ns(index)
            cycle = cycles[index] if cycles is not None else None
            if every_cycle or cycle.read:
                self.sense.append((rise + SENSE_WINDOW_NS[0], rise + SENSE_WINDOW_NS[1]))
            if every_cycle or cycle.test:
                self.stress.append((rise + STRESS_WINDOW_NS[0], rise + STRESS_WINDOW_NS[1]))

    def corners(self):
        """Breakpoint instants in ns, ascending, one comb over each window."""
        points = set()
        for windows, step_ps in ((self.sense, SENSE_STEP_PS), (self.stress, STRESS_STEP_PS)):
            step = step_ps * self.scale * 1e-3
            for start, stop in windows:
                count = int(round((stop - start) / step))
                points.update(round(start + k * step, 6) for k in range(count + 1))
        return sorted(points)

    def comb(self):
        """A PWL source with a corner at every breakpoint, on a node of its own."""
        corners = self.corners()
        pairs = ["0 0"] + ["%.6gn %s" % (at, "1m" if k % 2 else "0") for k, at in enumerate(corners)]
        lines = ["* STEP COMB", "Vcomb comb 0 pwl("]
        for start in range(0, len(pairs), 8):
            lines.append("+ " + " ".join(pairs[start:start + 8]))
        lines.append("+ )")
        lines.append("Rcomb comb 0 1meg")
        return "\n".join(lines) + "\n"

    def tran(self, stop_ns, print_ns=0.1):
        return "tran %gn %gn 0 %gn" % (print_ns, stop_ns, LOOSE_STEP_NS * self.scale)


    def check_sense(self, time, sae, vdd):
        """Every SAE rise must leave its window room for the decision, or the run is void."""
        rises = waveform.crossings(time, sae, vdd / 2, True) * 1e9
        missed = outside(rises, [(start, stop - DECISION_NS) for start, stop in self.sense])
        if missed:
            raise waveform.MeasureError("SAE rises at %s ns, outside the fine-step windows"
                                        % ", ".join("%.3f" % at for at in missed))
        return rises

    def check_stress(self, time, vddwl, vdd):
        """Every kick must leave its window room for the stress window to open."""
        kicks = waveform.crossings(time, vddwl, vdd + KICK_THRESHOLD_V, True) * 1e9
        missed = outside(kicks, [(start, stop - OPENING_NS) for start, stop in self.stress])
        if missed:
            raise waveform.MeasureError("VDDWL kicks at %s ns, outside the fine-step windows"
                                        % ", ".join("%.3f" % at for at in missed))
        return kicks


def outside(events_ns, windows):
    """Events (ns) that no window holds."""
    return [event for event in events_ns if not any(start <= event <= stop for start, stop in windows)]


def macro(cycles, include, flip_column=None, flip_from=0, levels=None, launch=None, driven=None):
    """Supplies, buffered stimulus, the macro and its Q loads.

    With driven, the cycles only set the clock's length, and each pin is buffered from the
    node <pin>_ideal that the deck drives itself (a controller, say)."""
    lines = [".csparam vddc={vdd}", ".include %s" % include, ""]
    lines.append("* SUPPLIES")
    lines.append("Vdd vdd 0 {vdd}")
    lines.append("Vbench vbench 0 {vdd}")
    lines.append("")

    # Every pin is driven by a kit buffer from an ideal PWL with 100 ps edges
    lines.append("* STIMULUS")
    lines.append("Vclk clk_ideal 0 %s" % stimulus.clock(len(cycles)))
    lines.append("Xbclk clk_ideal 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4")
    if driven is None:
        levels = levels or stimulus.pins(cycles)
        if flip_column is not None:
            # Deliberate test case: one column's D is inverted from cycle flip_from on
            key = "d%d" % flip_column
            levels[key] = levels[key][:flip_from] + [not level for level in levels[key][flip_from:]]
        for name in INPUTS:
            lines.append("V%s %s_ideal 0 %s" % (name, name, stimulus.pwl(levels[name], launch=launch)))
    for name in INPUTS:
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
