"""Figures of the sequencer's flow: routing violations, worst slack over the corners, netlist bench."""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class FlowError(ValueError):
    pass


CORNER_KEYS = ("corner", "constrained", "setup_slack_ns", "hold_slack_ns",
               "antenna_nets", "routed", "unrouted_nets", "cells")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no file {path}")
    return path.read_text()


def drc_violations(text):
    """Markers in the detailed router's DRC report; a clean route leaves it empty."""
    markers = re.findall(r"^\s*violation type:", text, flags=re.MULTILINE)
    if text.strip() and not markers:
        raise FlowError("DRC report has text but no 'violation type' entries")
    return len(markers)


def layout_drc_violations(text):
    """Items of a KLayout report database, one per marker."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC report is not XML ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("KLayout DRC report has no items section")
    return len(items.findall("item"))


def corner_results(text):
    """The 'result NAME VALUE' lines of final_checks.tcl, each exactly once."""
    results = {}
    for name, value in re.findall(r"^result (\w+) (\S+)\s*$", text, flags=re.MULTILINE):
        if name in results:
            raise FlowError(f"result {name} printed twice")
        results[name] = value
    missing = [key for key in CORNER_KEYS if key not in results]
    if missing:
        raise FlowError(f"no result for {', '.join(missing)}")

    parsed = {"corner": results["corner"]}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        try:
            slack = float(results[key])
        except ValueError:
            raise FlowError(f"{key} '{results[key]}' is not a number") from None
        # an unconstrained design reports a slack of about 1e30 s
        if not math.isfinite(slack) or abs(slack) > 1e3:
            raise FlowError(f"{key} {results[key]} is no path's slack")
        parsed[key] = slack
    for key in ("constrained", "antenna_nets", "routed", "unrouted_nets", "cells"):
        if not re.fullmatch(r"\d+", results[key]):
            raise FlowError(f"{key} '{results[key]}' is not a count")
        parsed[key] = int(results[key])
    if parsed["constrained"] != 1:
        raise FlowError(f"check_setup found unconstrained endpoints or clocks at {parsed['corner']}")
    # the database can fail its own routing check with every net wired
    if parsed["routed"] != 1:
        parsed["unrouted_nets"] = max(parsed["unrouted_nets"], 1)
    return parsed


def worst(corners, key):
    """Lowest slack over the corners."""
    if not corners:
        raise FlowError("no corner results")
    return min(corner[key] for corner in corners)


def bench_count(text, name):
    """The single 'NAME = N' line of an Icarus bench that ran to its end."""
    counts = re.findall(rf"^{name} = (\d+)\s*$", text, flags=re.MULTILINE)
    if len(counts) != 1:
        raise FlowError(f"{len(counts)} lines '{name} = N' in the bench log, expected one")
    return int(counts[0])


def figure(name, value):
    print(f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--layout-drc", required=True, help="KLayout's DRC report database of the GDS")
    parser.add_argument("--corner", action="append", required=True, help="a log of final_checks.tcl")
    parser.add_argument("--netlist-bench", required=True, help="log of the netlist's self-checking bench")
    parser.add_argument("--netlist-reset", required=True, help="log of the netlist's reset test")
    args = parser.parse_args(argv)

    try:
        drc = drc_violations(read(args.drc))
        layout_drc = layout_drc_violations(read(args.layout_drc))
        corners = [corner_results(read(path)) for path in args.corner]
        names = [corner["corner"] for corner in corners]
        if len(set(names)) != len(names):
            raise FlowError(f"corners {names} repeat")
        netlist_failures = bench_count(read(args.netlist_bench), "failures")
        netlist_unknowns = bench_count(read(args.netlist_reset), "unknowns")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # antennas and wiring are properties of the database, the same at every corner
    antenna = max(corner["antenna_nets"] for corner in corners)
    unrouted = max(corner["unrouted_nets"] for corner in corners)
    figure("drc_violations", drc)
    figure("layout_drc_violations", layout_drc)
    figure("antenna_violations", antenna)
    figure("unrouted_nets", unrouted)
    figure("violations", drc + layout_drc + antenna + unrouted)
    for corner in corners:
        figure(f"setup_slack_{corner['corner']}_ns", f"{corner['setup_slack_ns']:.4f}")
        figure(f"hold_slack_{corner['corner']}_ns", f"{corner['hold_slack_ns']:.4f}")
    for key in ("setup_slack_ns", "hold_slack_ns"):
        figure(key, f"{worst(corners, key):.4f}")
    figure("cells", corners[0]["cells"])
    figure("netlist_failures", netlist_failures)
    figure("netlist_unknowns", netlist_unknowns)
    return 0


if __name__ == "__main__":
    sys.exit(main())
