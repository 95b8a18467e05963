"""Print the routed search's worst slack and its violations from the corner report's figures."""
import argparse
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
COUNTS = ("routing_drc", "antenna_nets")
# OpenSTA reports an untimed design as a slack of about 1e30
LARGEST_SLACK_NS = 1e6


def read(text):
    slack = {"setup_ns": {}, "hold_ns": {}}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] in slack and len(fields) == 3 and fields[1] in CORNERS:
                value = float(fields[2])
                if not abs(value) < LARGEST_SLACK_NS:
                    raise ValueError
                slack[fields[0]][fields[1]] = value
            elif fields[0] in COUNTS and len(fields) == 2:
                counts[fields[0]] = int(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"line {number} not understood: {line!r}") from None
    for kind, values in slack.items():
        missing = [corner for corner in CORNERS if corner not in values]
        if missing:
            raise ValueError(f"no {kind} at {', '.join(missing)}")
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    return {
        "setup_slack_ns": min(slack["setup_ns"].values()),
        "hold_slack_ns": min(slack["hold_ns"].values()),
        "violations": sum(counts.values()),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", help="the file that flow/corner_report.tcl writes")
    arguments = parser.parse_args()
    path = Path(arguments.figures)
    if not path.is_file():
        sys.exit(f"no corner report at {path}")
    try:
        figures = read(path.read_text())
    except ValueError as error:
        sys.exit(f"{path}: {error}")
    print(path.read_text().rstrip())
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
