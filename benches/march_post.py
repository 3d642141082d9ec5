import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ricbo import stimulus, waveform  # noqa: E402
from ricbo.deck import Windows  # noqa: E402
from ricbo.spice import read_table  # noqa: E402


def bits_correct(time, q, vdd, cycles):
    """Count Q bits equal to the ideal memory's word, sampled just before each read's falling edge."""
    reads = stimulus.expected_reads(cycles)
    at = [stimulus.strobe_ns(index) * 1e-9 for index, _ in reads]
    bits = waveform.logic(waveform.sample(time, q, at), vdd)
    expect = np.array([[word >> bit & 1 for bit in range(stimulus.BITS)] for _, word in reads])
    return int(np.sum(bits == expect)), len(reads) * stimulus.BITS


def held_wrong(time, q, vdd, cycles):
    """Q bits that moved away from the last read's word before the next read."""
    last = None
    wrong = 0
    memory = dict((index, word) for index, word in stimulus.expected_reads(cycles))
    for index, cycle in enumerate(cycles):
        if cycle.read:
            last = memory[index]
        elif last is not None:
            at = stimulus.strobe_ns(index) * 1e-9
            bits = waveform.logic(waveform.sample(time, q, [at])[0], vdd)
            wrong += sum(int(bits[bit] != (last >> bit & 1)) for bit in range(stimulus.BITS))
    return wrong


def main(scale=1.0):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, columns = read_table(folder / "march_q.txt", 2 + stimulus.BITS)
    cycles = stimulus.march()
    fired, longest = Windows(cycles, scale).check_sense(time, columns[:, 1], vdd)
    correct, total = bits_correct(time, columns[:, 2:], vdd, cycles)
    print("sense_firings = %d" % len(fired))
    print("firing_step_ps = %.3f" % longest)
    print("bits_read = %d" % total)
    print("bits_correct = %d" % correct)
    print("q_held_wrong = %d" % held_wrong(time, columns[:, 2:], vdd, cycles))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--scale", type=float, default=1.0,
                        help="the deck's step scale, whose steps the firings must have had")
    main(parser.parse_args().scale)
