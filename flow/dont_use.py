"""Copy a Liberty file with the flow's excluded cells marked dont_use."""
import argparse
import fnmatch
import re
import sys
from pathlib import Path

CELL = re.compile(r'^(\s*)cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{\s*$')


def excluded(listing):
    """The names after 'DONT_USE_CELLS:', as the flow's print-DONT_USE_CELLS writes them."""
    for line in listing.splitlines():
        if line.startswith("DONT_USE_CELLS:"):
            names = line.split(":", 1)[1].split()
            if not names:
                raise ValueError("the flow excludes no cell")
            return names
    raise ValueError("no DONT_USE_CELLS line")


def mark(liberty, patterns):
    lines = []
    marked = []
    for line in liberty.splitlines(keepends=True):
        lines.append(line)
        match = CELL.match(line)
        if match and any(fnmatch.fnmatchcase(match.group(2), pattern) for pattern in patterns):
            lines.append(f"{match.group(1)}    dont_use : true;\n")
            marked.append(match.group(2))
    return "".join(lines), marked


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty")
    parser.add_argument("listing", help="the output of the flow's print-DONT_USE_CELLS")
    parser.add_argument("output")
    arguments = parser.parse_args()
    try:
        patterns = excluded(Path(arguments.listing).read_text())
    except ValueError as error:
        sys.exit(f"{arguments.listing}: {error}")
    text, marked = mark(Path(arguments.liberty).read_text(), patterns)
    if not marked:
        sys.exit(f"none of the {len(patterns)} excluded cells is in {arguments.liberty}")
    Path(arguments.output).write_text(text)
    print(f"{len(marked)} cells marked dont_use")


if __name__ == "__main__":
    main()
