import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from march_post import bits_correct  # noqa: E402
from ricbo import stimulus  # noqa: E402
from ricbo.deck import Windows  # noqa: E402
from ricbo.spice import read_table  # noqa: E402


def table_name(offset_ps):
    return "input_edges_q_%d.txt" % offset_ps


def figure_name(offset_ps):
    return "bits_correct_%s%dps" % ("m" if offset_ps < 0 else "", abs(offset_ps))


def counts(folder, vdd):
    """Bits read back correct at each launch offset, from one wrdata table an offset."""
    cycles = stimulus.input_edges()
    found = {}
    for offset in stimulus.LAUNCH_OFFSETS_PS:
        time, columns = read_table(Path(folder) / table_name(offset), 2 + stimulus.BITS)
        Windows(cycles).check_sense(time, columns[:, 1], vdd)
        found[offset], _ = bits_correct(time, columns[:, 2:], vdd, cycles)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = counts(folder, float(os.environ["SIGNOFF_VDD"]))
    for offset, correct in found.items():
        print("%s = %d" % (figure_name(offset), correct))
    print("bits_read = %d" % (len(stimulus.expected_reads(stimulus.input_edges())) * stimulus.BITS))
    print("bits_correct_worst = %d" % min(found.values()))


if __name__ == "__main__":
    main()
