#!/usr/bin/env python3
# Pending rows for ebufn_4's load convention
#
# The tool: rows of signoff/pending are generated, so they must be replaced by this script's output and
# never edited by hand. Run it on sign-off's report and on the output of
# ThreeStateConvention.SignoffItemsAtTheConsistentLoad from the same run (build/cmake/Testing/Temporary/LastTest.log
# after make test holds it).

import argparse
import json
import math
import re
import sys

CELL = "sg13g2_ebufn_4"
SHARE = 0.05
LEAST = 2.0

NAME = CELL + r"/[^/\s]+/(?:delay|slew)/(?:A-Z|TE_B-Z~neg)/(?:rise|fall)(?:/between)?"
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|nan|-nan"
ITEM = re.compile(r"^(?:[0-9]+: )?(?P<name>\S+)" + r"\s+(?P<slew>{0})\s+(?P<load>{0})\s+(?P<capacitor>{0})"
                  r"\s+(?P<table>{0})\s+(?P<simulated>{0})\s+(?P<error>{0})\s+(?P<share>{0})%"
                  r"\s+(?P<signoff>{0})(?P<off> \(off index\))?(?P<miss> MISS)?$".format(NUMBER))
INDEX = re.compile(r"^(?:[0-9]+: )?(?P<name>\S+)\s+index as capacitor: this deck\s+(?P<deck>{0}) ps, "
                   r"sign-off\s+(?P<signoff>{0}) ps$".format(NUMBER))
SHORT = re.compile(r"^[^/\s]+/(?:delay|slew)/(?:A-Z|TE_B-Z~neg)/(?:rise|fall)(?:/between)?$")
TEXT = re.compile(r"load (?P<load>{0}) fF.*; ngspice (?P<signoff>{0}) ps \(".format(NUMBER))


class Garbled(Exception):
    pass


def figure(value):
    return "%.4g" % value


def read_report(path):
    try:
        with open(path) as stream:
            report = json.load(stream)
        items = report["checks"]["arcs"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise Garbled("%s: no sign-off report with checks.arcs.items (%s)" % (path, error))
    if not isinstance(items, list):
        raise Garbled("%s: checks.arcs.items is no list" % path)

    # Keep the failing delay and slew items of both arcs
    failing = []
    for item in items:
        if not isinstance(item, dict):
            raise Garbled("%s: an arcs item is no object" % path)
        name = item.get("name", "")
        if not re.fullmatch(NAME, name) or item.get("status") != "fail":
            continue
        text = item.get("text", "")
        found = TEXT.search(text)
        table = item.get("table_ps")
        ngspice = item.get("ngspice_ps")
        if not found or not isinstance(table, (int, float)) or not isinstance(ngspice, list) or not ngspice:
            raise Garbled("%s: cannot read load, table and ngspice figures of %s from '%s'" % (path, name, text))
        signoff = float(found.group("signoff"))
        if not any(isinstance(value, (int, float)) and figure(value) == figure(signoff) for value in ngspice):
            raise Garbled("%s: %s prints ngspice %s ps, which is none of %s" % (path, name, signoff, ngspice))
        failing.append({"name": name, "load": float(found.group("load")), "table": float(table),
                        "signoff": signoff})
    return failing


def read_output(path):
    try:
        stream = sys.stdin if path == "-" else open(path)
        lines = stream.read().splitlines()
    except OSError as error:
        raise Garbled("%s: cannot read the test's output (%s)" % (path, error))

    # Collect the item table and the index-as-capacitor lines
    points = {}
    decks = {}
    for number, line in enumerate(lines, 1):
        line = line.rstrip()
        for pattern, store in ((ITEM, points), (INDEX, decks)):
            found = pattern.match(line)
            if not found or not SHORT.match(found.group("name")):
                continue
            name = CELL + "/" + found.group("name")
            values = found.groupdict()
            if name in store and store[name] != values:
                raise Garbled("%s:%d: %s appears twice with different figures" % (path, number, name))
            store[name] = values
    if not points:
        raise Garbled("%s: no item lines of ThreeStateConvention.SignoffItemsAtTheConsistentLoad" % path)
    return points, decks


def reason(item, point, deck):
    capacitor = float(point["capacitor"])
    simulated = float(point["simulated"])
    at_index = float(deck["deck"])
    text = ("tool: sign-off takes the %s fF index as the capacitor and reads %s ps against the table's %s ps; "
            "the table holds the consistent %s fF capacitor (re-simulated %s ps), and this project's own deck "
            "with the index as the capacitor gives %s ps"
            % (figure(item["load"]), figure(item["signoff"]), figure(item["table"]), figure(capacitor),
               figure(simulated), figure(at_index)))

    # Name a gap between the two decks at one capacitor that exceeds sign-off's own bound
    gap = abs(at_index - item["signoff"])
    if gap > max(SHARE * abs(item["signoff"]), LEAST):
        if "/TE_B-Z~neg/rise" in item["name"]:
            text += ("; the %.3g ps between the two decks at one capacitor come from sign-off's start, which pulls Z "
                     "to 0 V through a resistor and releases it before the edge and so leaves net24, the inner node "
                     "of the disabled pull-up stack, above its settled level (0.18 V above at typ_1p20V_25C in "
                     "EnableStart.HeldNetAgainstSignoffRelease); a net held at 0 V by another driver leaves net24 "
                     "settled, as cevtqa's .ic start does" % gap)
        else:
            text += "; the %.3g ps between the two decks at one capacitor is not explained here" % gap
    return text


def main():
    parser = argparse.ArgumentParser(description="Print the tool: rows of signoff/pending for ebufn_4's load "
                                                 "convention.")
    parser.add_argument("report", help="sign-off's report.json")
    parser.add_argument("output", help="output of ThreeStateConvention.SignoffItemsAtTheConsistentLoad, - for stdin")
    arguments = parser.parse_args()

    try:
        failing = read_report(arguments.report)
        points, decks = read_output(arguments.output)
    except Garbled as error:
        print("tool_rows: %s" % error, file=sys.stderr)
        return 1
    print("tool_rows: %d failing %s delay and slew items in %s, %d items in %s"
          % (len(failing), CELL, arguments.report, len(points), arguments.output), file=sys.stderr)

    # Write one row per item, or say why it has none
    problems = 0
    rows = 0
    for item in failing:
        name = item["name"]
        point, deck = points.get(name), decks.get(name)
        if point is None or deck is None:
            print("tool_rows: the test's output holds no re-simulation of %s" % name, file=sys.stderr)
            problems += 1
            continue
        if not math.isclose(float(point["table"]), item["table"], rel_tol=1e-5, abs_tol=1e-3):
            print("tool_rows: %s has table %s ps in the report and %s ps in the test's output, so they are from "
                  "different runs" % (name, item["table"], point["table"]), file=sys.stderr)
            problems += 1
            continue
        if point["miss"]:
            print("tool_rows: %s misses at the consistent capacitor too, so it needs a fix and no tool: row"
                  % name, file=sys.stderr)
            problems += 1
            continue
        print("cevtqa:arcs:%s    %s" % (name, reason(item, point, deck)))
        rows += 1

    print("tool_rows: %d rows, %d items without a row" % (rows, problems), file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
