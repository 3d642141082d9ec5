"""Types out the flip combs of benches/column.sp between its COMB markers."""
import re
import sys

DECK = "benches/column.sp"
CORNERS = 800
WINDOWS = [("VCOMB", "comb", "5.4n"), ("VCOMB2", "comb2", "19.2n")]


def comb_line(name, node, start):
    points = [f"{start} 0"]
    for k in range(1, CORNERS + 1):
        points.append(f"{{{start}+{k}*comb}} {k % 2}")
    body = []
    line = f"{name} {node} 0 PWL({points[0]}"
    for point in points[1:]:
        if len(line) + len(point) > 94:
            body.append(line)
            line = "+"
        line += " " + point
    body.append(line + ")")
    body.append(f"R{name[1:]} {node} 0 1k")
    return body


def main():
    text = open(DECK).read()
    lines = ["* COMB BEGIN"]
    for window in WINDOWS:
        lines += comb_line(*window)
    lines.append("* COMB END")
    text, count = re.subn(r"\* COMB BEGIN.*?\* COMB END", "\n".join(lines), text, flags=re.S)
    if count != 1:
        sys.exit("no COMB markers in " + DECK)
    open(DECK, "w").write(text)


if __name__ == "__main__":
    main()
