import numpy as np

from ricbo import spice, stimulus, waveform

# STEP CONTROL
# ngspice cuts its step to a tenth of the gap to the next breakpoint after each breakpoint
# and then at most doubles it, so a PWL source with a tooth every 8 ps gives steps of at most
# about 4.5 ps where it runs (the steps climb 1, 2, 4 ps and so on up to the next tooth). Such
# a comb runs over each sense firing and over the opening of each stress window, and ngspice's
# own step control, under a loose bound, takes the rest of each cycle. The sense windows sit
# where the probe read of the same run fired SAE, so they follow each corner; the
# post-scripts measure the steps that every firing and every opening actually got, and void
# the run where one was too long.
SENSE_STEP_PS = 5.0             # half the sense latch's regeneration time constant (about 10 ps)
STRESS_STEP_PS = 50.0           # under half a boosted cell's regeneration time constant (415 ps)
TOOTH_PER_STEP = 1.6            # tooth spacing over the longest step it must allow
LOOSE_STEP_NS = 1.0             # largest step outside the windows
NOMINAL_SAE_NS = 1.5            # SAE after the rising edge, before the probe moves the windows
SENSE_WINDOW_NS = (-0.10, 0.29) # about the probe's SAE rise; a read's SAE lands from 29 ps before it to 27 ps after
STRESS_WINDOW_NS = (1.05, 3.85) # about the probe's SAE rise in a test read: the kick and the opening
PROBE_NS = 5.0                  # the probe run ends this long after its rising edge

# SPANS THAT MUST HAVE HAD FINE STEPS
# A sense latch regenerates from SAE at a quarter of VDD (at most 34 ps before SAE's
# midpoint) until its nodes are 90 % of VDD apart (at most 216 ps after, at ss, with the
# drawn fingers and dummies of the latch pair). A weak cell
# flipped by a test read regenerates from the kick until it holds 90 % of its stressed level
# the other way (at most 1.50 ns after the kick, at ss). The kick follows the probe's SAE
# by 1.28 to 1.81 ns over the corners at 1.62 V, so the stress comb moves with the probe as
# the sense comb does. The firing span leaves 16 ps before the earliest start and 44 ps
# (20 %) past the latest end, the opening span 0.4 ns (27 %) past the latest flip
# (regeneration table in the design failures note).
FIRING_NS = (-0.05, 0.26)
OPENING_NS = (-0.1, 1.9)

# BITLINE DEVELOPMENT
# The split at SAE depends on when the word line, the replica and SAE move against the
# bitlines' fall, and ngspice's own step control placed those edges well enough for every
# figure but the split itself, which came out 2 to 4 % above a run with a 10 ps bound
# everywhere. sense_margin, whose figure is that split, puts a 10 ps comb over each firing
# cycle from its rising edge to past the slowest SAE. The comb does not follow the probe:
# with it SAE fired 50 ps before the loosely stepped probe's at ss, so the probe runs on the
# same comb.
DEVELOP_STEP_PS = 10.0
DEVELOP_NS = (0.0, 2.1)             # after the rising edge
DEVELOP_CHECKED_NS = (-0.9, FIRING_NS[0])
KICK_THRESHOLD_V = 0.1          # VDDWL this far above VDD marks a kick

SOLVER = ["option klu", spice.BYPASS]

INPUTS = ["we", "test", "a0", "a1", "a2", "a3"] + ["d%d" % bit for bit in range(stimulus.BITS)]


def teeth(windows, step_ps, scale=1.0):
    """Breakpoint instants (ns), TOOTH_PER_STEP steps apart, over each window (ns)."""
    tooth = TOOTH_PER_STEP * step_ps * scale * 1e-3
    points = set()
    for start, stop in windows:
        count = int(round((stop - start) / tooth))
        points.update(round(start + k * tooth, 5) for k in range(count + 1))
    return sorted(points)


def comb_source(name, corners, delay=None):
    """A PWL source with a corner at every instant (ns), on a node of its own to 1 MOhm."""
    pairs = ["0 0"] + ["%.5fn %s" % (at, "1m" if k % 2 else "0") for k, at in enumerate(corners)]
    lines = ["V%s %s 0 pwl(" % (name, name)]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines.append("+ )" + (" td={%s}" % delay if delay else ""))
    lines.append("R%s %s 0 1meg" % (name, name))
    return lines


class Windows:
    """Fine-step windows of a run of cycles, in ns, at a step scale (1, or 0.5 for the
    convergence rerun)."""

    def __init__(self, cycles, scale=1.0, develop=False):
        self.cycles = cycles
        self.scale = scale
        self.sense = []
        self.stress = []
        self.develop = []
        for index, cycle in enumerate(cycles):
            rise = stimulus.rise_ns(index)
            if cycle.fires and develop:
                self.develop.append((rise + DEVELOP_NS[0], rise + DEVELOP_NS[1]))
            if cycle.fires:
                self.sense.append((rise + NOMINAL_SAE_NS + SENSE_WINDOW_NS[0],
                                   rise + NOMINAL_SAE_NS + SENSE_WINDOW_NS[1]))
            if cycle.test:
                self.stress.append((rise + NOMINAL_SAE_NS + STRESS_WINDOW_NS[0],
                                    rise + NOMINAL_SAE_NS + STRESS_WINDOW_NS[1]))
        probes = [index for index, cycle in enumerate(cycles) if cycle.probe]
        if self.sense and not probes:
            raise ValueError("a run with reads needs a probe read to place its windows")
        self.probe_index = probes[0] if probes else None

    def corners(self):
        """Breakpoint instants in ns of the sense and stress combs, before their shift."""
        return (teeth(self.sense, SENSE_STEP_PS, self.scale),
                teeth(self.stress, STRESS_STEP_PS, self.scale))

    def comb(self):
        """The combs, each a PWL source with a corner at every tooth on a node of its own.

        The sense and stress combs start a second late, out of the run, until the probe sets
        their shift."""
        sense, stress = self.corners()
        lines = ["* STEP COMBS", ".param sense_shift=1"]
        if sense:
            lines += comb_source("sensecomb", sense, "sense_shift")
        if stress:
            lines += comb_source("stresscomb", stress, "sense_shift")
        if self.develop:
            lines += comb_source("developcomb", teeth(self.develop, DEVELOP_STEP_PS, self.scale))
        return "\n".join(lines) + "\n"

    def probe(self):
        """Control lines: the probe read with loose steps, then the sense comb moved onto its SAE."""
        if self.probe_index is None:
            return []
        rise = stimulus.rise_ns(self.probe_index)
        return [
            "* PROBE READ"] + SOLVER + [
            "save v(xdut.sae)",
            "tran 0.1n %gn 0 %gn" % (rise + PROBE_NS, LOOSE_STEP_NS * self.scale),
            "let half = vddc / 2",
            "meas tran sense_probe when v(xdut.sae)=$&half rise=1 from=%gn" % rise,
            "let shift = sense_probe - %gn" % (rise + NOMINAL_SAE_NS),
            "let shift_ns = shift * 1e9",
            'echo "sense_shift_ns = $&shift_ns"',
            "alterparam sense_shift = $&shift",
        ]

    def tran(self, stop_ns, print_ns=0.1):
        return "tran %gn %gn 0 %gn" % (print_ns, stop_ns, LOOSE_STEP_NS * self.scale)

    def control(self, stop_ns, signals, setup=(), print_ns=0.1):
        """Control lines from the probe to the run: reset drops the solver options and the
        save list, and undoes any alter, so those come after it."""
        return self.probe() + ["reset"] + SOLVER + list(setup) + [
            "save " + signals, self.tran(stop_ns, print_ns)]

    def check_sense(self, time, sae, vdd):
        """SAE rises (ns) and the longest step over any firing (ps).

        SAE must rise once in every cycle that fires and in no other, and each firing must
        have had the fine step, or the run is void."""
        rises = waveform.crossings(time, sae, vdd / 2, True) * 1e9
        expected = [index for index, cycle in enumerate(self.cycles) if cycle.fires]
        found = sorted(int((rise - stimulus.rise_ns(0)) // stimulus.PERIOD_NS) for rise in rises)
        if found != expected:
            raise waveform.MeasureError("SAE rose in cycles %s, not in the reads %s" % (found, expected))
        longest = longest_step_ps(time, rises, FIRING_NS)
        check_step("a sense firing", longest, SENSE_STEP_PS * self.scale)
        return rises, longest

    def check_stress(self, time, vddwl, vdd):
        """Kicks (ns) and the longest step over any stress-window opening (ps).

        VDDWL must kick once in the high half of every test read and nowhere else, and each
        opening must have had the fine step, or the run is void."""
        kicks = waveform.crossings(time, vddwl, vdd + KICK_THRESHOLD_V, True) * 1e9
        expected = [index for index, cycle in enumerate(self.cycles) if cycle.test]
        found = sorted(int((kick - stimulus.rise_ns(0)) // stimulus.PERIOD_NS) for kick in kicks)
        late = [kick for kick in kicks if (kick - stimulus.rise_ns(0)) % stimulus.PERIOD_NS > stimulus.PERIOD_NS / 2]
        if found != expected or late:
            raise waveform.MeasureError("VDDWL kicked at %s ns, not once early in each of the test reads %s"
                                        % (", ".join("%.3f" % at for at in kicks), expected))
        longest = longest_step_ps(time, kicks, OPENING_NS)
        check_step("a stress-window opening", longest, STRESS_STEP_PS * self.scale)
        return kicks, longest


def check_span(what, span_s, allowed_ns):
    """A measured span (s, about its event) must lie inside a span that had the fine step."""
    if span_s[0] < allowed_ns[0] * 1e-9 or span_s[1] > allowed_ns[1] * 1e-9:
        raise waveform.MeasureError("%s from %.1f to %.1f ps, outside the fine-step span %s ns"
                                    % (what, span_s[0] * 1e12, span_s[1] * 1e12, allowed_ns))


def check_step(what, longest_ps, allowed_ps):
    """The longest step over a checked span (ps) must not pass its bound."""
    if longest_ps > allowed_ps * 1.001:
        raise waveform.MeasureError("%s had a %.2f ps step, against %g ps" % (what, longest_ps, allowed_ps))


def longest_step_ps(time, events_ns, span_ns):
    """Longest time step that overlaps the span around any event."""
    steps = np.diff(time)
    longest = 0.0
    for event in events_ns:
        start, stop = (event + span_ns[0]) * 1e-9, (event + span_ns[1]) * 1e-9
        overlapping = (time[1:] > start) & (time[:-1] < stop)
        if not overlapping.any():
            raise waveform.MeasureError("no time step near the event at %.3f ns" % event)
        longest = max(longest, float(steps[overlapping].max()))
    return longest * 1e12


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
