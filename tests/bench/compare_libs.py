#!/usr/bin/env python3
"""Largest difference of every table at the entries that two Liberty files share."""
import re
import sys

TABLE = re.compile(
    r'cell \((\w+)\)|related_pin : "(\w+)";|when : "([^"]*)";|'
    r'(cell_rise|cell_fall|rise_transition|fall_transition) \(\w+\) \{\s*'
    r'index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^;]*)\);')


def tables(path):
    """Tables keyed by cell, related pin, when and kind."""
    with open(path) as handle:
        text = handle.read().replace('\\\n', '')
    found, cell, pin, when = {}, None, None, ''
    for match in TABLE.finditer(text):
        if match.group(1):
            cell = match.group(1)
        elif match.group(2):
            pin, when = match.group(2), ''
        elif match.group(3) is not None:
            when = match.group(3)
        else:
            index1 = [float(x) for x in match.group(5).split(',')]
            index2 = [float(x) for x in match.group(6).split(',')]
            rows = [[float(x) for x in row.split(',')] for row in re.findall(r'"([^"]*)"', match.group(7))]
            key = (cell, pin + (' when ' + when if when else ''), match.group(4))
            if key in found:
                sys.exit(f'compare_libs: {key} appears twice in {path}')
            found[key] = (index1, index2, rows)
    if not found:
        sys.exit(f'compare_libs: no tables in {path}')
    return found


def main():
    if len(sys.argv) != 3:
        sys.exit('usage: compare_libs.py TESTED.lib REFERENCE.lib')
    tested, reference = tables(sys.argv[1]), tables(sys.argv[2])
    worst_all = 0.0
    for key, (index1, index2, rows) in sorted(tested.items()):
        if key not in reference:
            sys.exit(f'compare_libs: {key} is missing from {sys.argv[2]}')
        ref1, ref2, ref_rows = reference[key]
        worst, shared = 0.0, 0
        for i, slew in enumerate(index1):
            for j, load in enumerate(index2):
                if slew in ref1 and load in ref2:
                    value, ref = rows[i][j], ref_rows[ref1.index(slew)][ref2.index(load)]
                    worst = max(worst, abs(value - ref) / abs(ref))
                    shared += 1
        print(f'compare: {key[0]} {key[1]} {key[2]}: {shared} shared entries, largest difference {100 * worst:.2f}%')
        worst_all = max(worst_all, worst)
    print(f'compare: largest difference {100 * worst_all:.2f}%')


if __name__ == '__main__':
    main()
