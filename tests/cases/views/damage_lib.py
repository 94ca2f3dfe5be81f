"""Write a damaged copy of a Liberty file: one value of one table halved.

usage: damage_lib.py IN OUT CELL PIN RELATED SENSE TABLE I J
Halves values[I][J] of TABLE (e.g. cell_rise) in the timing group of CELL/PIN with
related_pin RELATED and timing_sense SENSE; fails if that value is not found.
"""
import re
import sys


def main(a):
    src, dst, cell, pin, rel, sense, table, i, j = a
    i, j = int(i), int(j)
    text = open(src).read()
    c0 = text.index(f'cell ("{cell}")')
    p0 = text.index(f'pin ("{pin}")', c0)
    t = p0
    while True:
        t = text.index("timing () {", t + 1)
        head = text[t:t + 300]
        if f'related_pin : "{rel}";' in head and f'timing_sense : "{sense}";' in head:
            break
    g = text.index(f'{table} (', t)
    v0 = text.index("values(", g)
    v1 = text.index(");", v0)
    rows = re.findall(r'"([^"]*)"', text[v0:v1])
    vals = [x.strip() for x in rows[i].split(",")]
    vals[j] = f"{float(vals[j]) / 2:.6g}"
    old_row = f'"{rows[i]}"'
    block = text[v0:v1].replace(old_row, '"' + ", ".join(vals) + '"', 1)
    assert block != text[v0:v1]
    open(dst, "w").write(text[:v0] + block + text[v1:])


if __name__ == "__main__":
    main(sys.argv[1:])
