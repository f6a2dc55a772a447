#!/usr/bin/env python3
"""Compares each master's instance count in a routed DEF with the structural RTL."""
import argparse
import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from structural import NetlistError, flatten, read_modules, top_module  # noqa: E402

# Physical-only cells the flow may add, counted apart
FILL_CELLS = ("sg13g2_fill_1", "sg13g2_fill_2")
TAP_CELLS = ()


def def_components(path):
    """Instance name -> master from a DEF's COMPONENTS section."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        raise NetlistError(f"{path}: no COMPONENTS section")
    components = {}
    for entry in (" ".join(part.split()) for part in section[2].split(";")):
        if not entry:
            continue
        match = re.match(r"^- (\S+) (\S+)", entry)
        if not match:
            raise NetlistError(f"{path}: cannot read component '{entry[:60]}'")
        components[match[1].replace("\\", "")] = match[2]
    if len(components) != int(section[1]):
        raise NetlistError(f"{path}: COMPONENTS says {section[1]}, the section holds {len(components)}")
    return components


def compare(netlist, routed_def, top=None):
    """Lines of the comparison table, and the masters whose counts or instance names differ."""
    modules = read_modules(netlist)
    leaves = flatten(modules, top or top_module(modules))
    wanted = Counter(leaf.master for leaf in leaves)
    components = def_components(routed_def)
    physical = Counter(master for master in components.values() if master in FILL_CELLS + TAP_CELLS)
    routed = Counter(master for master in components.values() if master not in FILL_CELLS + TAP_CELLS)

    # TABLE
    lines = [f"{'master':<24} {'rtl':>5} {'routed':>6}"]
    differing = []
    for master in sorted(set(wanted) | set(routed)):
        mark = ""
        if wanted[master] != routed[master]:
            differing.append(master)
            mark = "  differs"
        lines.append(f"{master:<24} {wanted[master]:>5} {routed[master]:>6}{mark}")
    lines.append(f"{'total':<24} {sum(wanted.values()):>5} {sum(routed.values()):>6}")
    for master in sorted(physical):
        lines.append(f"{master:<24} {'-':>5} {physical[master]:>6}  physical only")

    # NAMES
    names = {leaf.name: leaf.master for leaf in leaves}
    for name in sorted(set(names) - set(components)):
        lines.append(f"missing from the routed block: {name} ({names[name]})")
        differing.append(names[name])
    for name in sorted(set(components) - set(names)):
        if components[name] not in FILL_CELLS + TAP_CELLS:
            lines.append(f"added by the flow: {name} ({components[name]})")
            differing.append(components[name])
    for name in sorted(set(names) & set(components)):
        if names[name] != components[name]:
            lines.append(f"resized by the flow: {name} ({names[name]} became {components[name]})")
            differing.extend([names[name], components[name]])
    return lines, sorted(set(differing))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="block/checker/checker.v")
    parser.add_argument("--top", help="top module; default: the one no other module instantiates")
    parser.add_argument("--def", dest="routed_def", required=True, help="DEF written from the routed database")
    args = parser.parse_args(argv)
    try:
        lines, differing = compare(args.netlist, args.routed_def, args.top)
    except NetlistError as error:
        print(f"masters: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if differing:
        print(f"masters: the routed block differs from the RTL in {' '.join(differing)}", file=sys.stderr)
        return 1
    print("masters: every master's count equals the RTL's")
    return 0


if __name__ == "__main__":
    sys.exit(main())
