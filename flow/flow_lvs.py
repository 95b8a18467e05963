"""Print the unmatched nets and devices of Netgen's comparison of the routed search with its netlist."""
import argparse
import json
import sys
from pathlib import Path

CLEAN = "Circuits match uniquely."
PLACEHOLDERS = ("(no matching net)", "(no matching instance)")
CIRCUITS = ("layout", "netlist")


def final_result(text):
    """The line after 'Final result:' and the cells that Netgen lists below it."""
    results = [number for number, line in enumerate(text.splitlines()) if line.startswith("Final result:")]
    if not results:
        raise ValueError("Netgen reached no final result")
    if len(results) > 1:
        raise ValueError(f"{len(results)} final results in one report")
    lines = text.splitlines()[results[0]:]
    result = lines[0].split(":", 1)[1].strip()
    if not result:
        raise ValueError(f"final result not understood: {lines[0]!r}")
    listed = {}
    heading = None
    for line in lines[1:]:
        if line.startswith("The following ") and line.endswith(":"):
            heading = line[len("The following "):-1]
            listed[heading] = []
        elif heading and line.startswith(" ") and line.strip():
            listed[heading].append(line.strip())
    return result, listed


def fragment_names(fragment):
    if not (isinstance(fragment, list) and len(fragment) == 2):
        raise ValueError(f"fragment not understood: {fragment!r:.200}")
    sides = []
    for side in fragment:
        names = []
        for entry in side:
            if not (isinstance(entry, list) and entry and isinstance(entry[0], str)):
                raise ValueError(f"fragment entry not understood: {entry!r:.200}")
            if entry[0] not in PLACEHOLDERS:
                names.append(entry[0])
        sides.append(names)
    return sides


def unmatched(cell, key):
    """Names of each circuit in Netgen's mismatch fragments, and their count.

    A fragment groups the nets or devices that Netgen could not tell apart, so it
    counts at the size of its larger side.
    """
    if not isinstance(cell.get(key), list):
        raise ValueError(f"no {key} in the comparison of {cell.get('name')}")
    names = ([], [])
    count = 0
    for fragment in cell[key]:
        sides = fragment_names(fragment)
        for listing, side in zip(names, sides):
            listing.extend(side)
        count += max(len(side) for side in sides)
    return names, count


def top_cell(comparisons):
    if not isinstance(comparisons, list):
        raise ValueError("Netgen's JSON file holds no list of comparisons")
    cells = [cell for cell in comparisons if isinstance(cell, dict) and "name" in cell]
    if not cells:
        raise ValueError("no cell was compared")
    return cells[-1]


def sizes(cell):
    try:
        return {circuit: (sum(int(count) for _, count in cell["devices"][index]), int(cell["nets"][index]))
                for index, circuit in enumerate(CIRCUITS)}
    except (KeyError, IndexError, TypeError, ValueError):
        raise ValueError(f"device and net counts of {cell.get('name')} not understood") from None


def read(report, comparisons):
    result, listed = final_result(report)
    cell = top_cell(comparisons)
    nets, net_count = unmatched(cell, "badnets")
    devices, device_count = unmatched(cell, "badelements")
    clean = result == CLEAN and not listed
    count = net_count + device_count
    if clean and count:
        raise ValueError(f"Netgen reports '{result}' but lists {count} unmatched nets and devices")
    if not clean and not count:
        others = "; ".join(f"{heading}: {' '.join(names)}" for heading, names in listed.items())
        raise ValueError(f"Netgen reports '{result}'{' (' + others + ')' if others else ''} "
                         "without listing an unmatched net or device")
    return {
        "result": result,
        "cell": cell["name"],
        "nets": dict(zip(CIRCUITS, nets)),
        "devices": dict(zip(CIRCUITS, devices)),
        "sizes": sizes(cell),
        "flow_lvs": count,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", help="Netgen's report, with the JSON file that lvs -json writes beside it")
    arguments = parser.parse_args()
    report = Path(arguments.report)
    comparisons = report.with_suffix(".json")
    for path in (report, comparisons):
        if not path.is_file():
            sys.exit(f"no LVS report at {path}")
    try:
        figures = read(report.read_text(), json.loads(comparisons.read_text()))
    except json.JSONDecodeError as error:
        sys.exit(f"{comparisons}: {error}")
    except ValueError as error:
        sys.exit(f"{report}: {error}")

    print(f"lvs {figures['cell'][0]}: {figures['result']}")
    for circuit, (devices, nets) in figures["sizes"].items():
        print(f"lvs {circuit}: {devices} devices, {nets} nets")
    for kind in ("nets", "devices"):
        for circuit, names in figures[kind].items():
            for name in names:
                print(f"unmatched {kind[:-1]} in the {circuit}: {name}")
    print(f"flow_lvs = {figures['flow_lvs']}")


if __name__ == "__main__":
    main()
