from dataclasses import dataclass

ROWS = 16
BITS = 16
PERIOD_NS = 20.0
EDGE_NS = 0.1
STROBE_BEFORE_FALL_NS = 0.2
MASK = (1 << BITS) - 1
LAUNCH_OFFSETS_PS = (-100, 0, 100, 200, 300)


@dataclass(frozen=True)
class Cycle:
    write: bool
    address: int
    data: int = 0
    test: bool = False
    probe: bool = False

    @property
    def read(self):
        """A normal read whose word is checked."""
        return not self.write and not self.test and not self.probe

    @property
    def fires(self):
        """The sense amplifiers fire: a normal read, or the probe read."""
        return not self.write and not self.test


# Every sequence opens with a read of the unwritten row 0. Its word is never checked: it only
# gives the deck the corner's sense timing, on which the fine-step windows of the later reads
# are placed (ricbo.deck).
PROBE = Cycle(False, 0, probe=True)


def checkerboard(row, inverse=False):
    word = 0x5555 if row % 2 == 0 else 0xAAAA
    return word ^ MASK if inverse else word


def march():
    """Checkerboard into every row; row by row read it and write the inverse; read every row."""
    cycles = [PROBE] + [Cycle(True, row, checkerboard(row)) for row in range(ROWS)]
    for row in range(ROWS):
        cycles.append(Cycle(False, row))
        cycles.append(Cycle(True, row, checkerboard(row, inverse=True)))
    cycles += [Cycle(False, row) for row in range(ROWS)]
    return cycles


def expected_reads(cycles):
    """Replay the cycles on an ideal memory; one (cycle index, word) for each normal read."""
    memory = {}
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.write:
            memory[cycle.address] = cycle.data
        elif cycle.read:
            if cycle.address not in memory:
                raise ValueError("cycle %d reads row %d before any write" % (index, cycle.address))
            reads.append((index, memory[cycle.address]))
    return reads


def rise_ns(index):
    """Rising clock edge of a cycle; inputs launch at the falling edge half a period before."""
    return index * PERIOD_NS + PERIOD_NS / 2


def strobe_ns(index):
    """Q is read just before the falling edge that ends a cycle."""
    return rise_ns(index) + PERIOD_NS / 2 - STROBE_BEFORE_FALL_NS


def pwl(levels, vdd="{vdd}", launch=None):
    """PWL points for one pin: level k is launched at the start of cycle k with EDGE_NS edges,
    moved by the deck parameter named in launch (ps) where one is given."""
    def instant(ns):
        return "%gn" % ns if launch is None else "{%ge-9+%s*1e-12}" % (ns, launch)

    points = ["0 %s" % (vdd if levels[0] else "0")]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * PERIOD_NS
            before = vdd if levels[index - 1] else "0"
            after = vdd if levels[index] else "0"
            points.append("%s %s %s %s" % (instant(start), before, instant(start + EDGE_NS), after))
    return "pwl(" + " ".join(points) + ")"


def clock(count, vdd="{vdd}"):
    """Low for the first half period, then one rising edge per cycle."""
    points = ["0 0"]
    for index in range(count):
        rise = rise_ns(index)
        fall = rise + PERIOD_NS / 2
        points.append("%gn 0 %gn %s %gn %s %gn 0" % (rise - EDGE_NS / 2, rise + EDGE_NS / 2, vdd,
                                                    fall - EDGE_NS / 2, vdd, fall + EDGE_NS / 2))
    return "pwl(" + " ".join(points) + ")"


def pins(cycles):
    """Level of every input pin in every cycle."""
    levels = {"we": [c.write for c in cycles], "test": [c.test and not c.write for c in cycles]}
    for bit in range(4):
        levels["a%d" % bit] = [bool(c.address >> bit & 1) for c in cycles]
    # D holds its last written word through reads, so the data flops only toggle on writes
    words = []
    for cycle in cycles:
        words.append(cycle.data if cycle.write or not words else words[-1])
    for bit in range(BITS):
        levels["d%d" % bit] = [bool(word >> bit & 1) for word in words]
    return levels


ACCESS_ROWS = (0, 15)


def access():
    """Rows 15 and 0 hold inverse words, so every Q toggles on every read after the first."""
    cycles = [PROBE, Cycle(True, 15, 0x5555), Cycle(True, 0, 0xAAAA)]
    return cycles + [Cycle(False, row) for row in (15, 0, 15, 0)]


def boost():
    """Checkerboard into the far row, a test read of it, then a normal read."""
    return [PROBE, Cycle(True, 15, checkerboard(15)), Cycle(False, 15, test=True), Cycle(False, 15)]


def input_edges():
    """Adjacent rows 7 and 8 (every address bit differs) written with inverse words and read back, then the same with the words swapped."""
    cycles = [PROBE]
    for first in (0x5555, 0xAAAA):
        cycles += [Cycle(True, 7, first), Cycle(True, 8, first ^ MASK), Cycle(False, 7), Cycle(False, 8)]
    return cycles


def sense():
    """Far row and row 0 with inverse words, each written and then read."""
    return [PROBE, Cycle(True, 15, 0x5555), Cycle(False, 15), Cycle(True, 0, 0xAAAA), Cycle(False, 0)]
