import math
import re
from pathlib import Path

from .waveform import MeasureError, read_table

CODES = 64
HALF_CODES = (16, 24, 32, 40)
STEP_FROM, STEP_TO, STEP_AT = 24, 32, 20.1e-9
STEP_WINDOW = (40e-9, 100e-9)


def assemble(template, header, netlist):
    """A deck's text with the corner's header and the cells included after its title line."""
    lines = Path(template).read_text().splitlines(keepends=True)
    if not lines or lines[0].startswith((".", "*")):
        raise MeasureError(f"{template}: no title line")
    return "".join([lines[0], f".include {header}\n", f".include {netlist}\n"] + lines[1:])


def mismatch_header(text):
    """The corner's header with the mismatch switch on; its _mm section differs in that line alone."""
    pattern = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the header sets MC_MM_SWITCH=0 on {len(found)} lines, expected 1")
    return pattern.sub(".param MC_MM_SWITCH=1", text)


def reference(codes_on, supply_sweep):
    """Reference current at the corner's supply and its relative slope against the supply."""
    current = codes_on["reference"][0]
    supply = codes_on["supply"][0]
    if current <= 0:
        raise MeasureError(f"the reference gives {current:g} A")
    volts, amps = supply_sweep["supply"], supply_sweep["reference"]
    if len(volts) < 2 or volts[-1] - volts[0] < 1e-3:
        raise MeasureError("the supply sweep has no span")
    slope = (amps[-1] - amps[0]) / (volts[-1] - volts[0])
    return current, supply, slope / current


def dac_gains(codes_on):
    """Trim current at every code (half cell on) over the reference current."""
    trimmed, references = codes_on["trimmed"], codes_on["reference"]
    if len(trimmed) != CODES:
        raise MeasureError(f"{len(trimmed)} codes in the sweep, expected {CODES}")
    gains = [current / base for current, base in zip(trimmed, references)]
    if any(later <= earlier for earlier, later in zip(gains, gains[1:])):
        raise MeasureError("the trim current does not rise with every code")
    return gains


def half_gain(codes_on, codes_off):
    """Current of the half cell over the reference, averaged over the codes swept with it off."""
    if len(codes_off["trimmed"]) != len(HALF_CODES):
        raise MeasureError(f"{len(codes_off['trimmed'])} codes with the half cell off, expected {len(HALF_CODES)}")
    shares = []
    for code, current, base in zip(HALF_CODES, codes_off["trimmed"], codes_off["reference"]):
        shares.append((codes_on["trimmed"][code] - current) / base)
    if min(shares) <= 0:
        raise MeasureError("the half cell adds no current")
    return sum(shares) / len(shares)


def fit_replica(currents, drops, window):
    """Least-squares r and k of drop = r i + k i^2 over the points whose drop lies within window of the middle."""
    middle = sum(window) / 2
    span = (window[1] - window[0]) / 2
    points = [(current, drop) for current, drop in zip(currents, drops) if abs(drop - middle) <= span]
    if len(points) < 3:
        raise MeasureError(f"{len(points)} replica points within {window[0]:.3f} to {window[1]:.3f} V, need 3")
    s22 = sum(i ** 2 for i, _ in points)
    s23 = sum(i ** 3 for i, _ in points)
    s24 = sum(i ** 4 for i, _ in points)
    s1 = sum(i * v for i, v in points)
    s2 = sum(i * i * v for i, v in points)
    determinant = s22 * s24 - s23 * s23
    if determinant <= 0:
        raise MeasureError("the replica points do not fix a fit")
    resistance = (s1 * s24 - s2 * s23) / determinant
    curvature = (s22 * s2 - s23 * s1) / determinant
    worst = max(abs(resistance * i + curvature * i * i - v) for i, v in points)
    return resistance, curvature, worst


def replica(table):
    """Replica drop against its current, fitted over the currents within 150 mV of the crossing with the tap,
    and the feed voltage at that crossing."""
    currents = next(iter(table.values()))
    supply, output, tap, feed = table["supply"], table["replica"], table["tap"], table["feed"]
    drops = [rail - value for rail, value in zip(supply, output)]
    excess = [drop - (rail - level) for drop, rail, level in zip(drops, supply, tap)]
    crossing = None
    for index in range(1, len(excess)):
        if excess[index - 1] < 0 <= excess[index]:
            share = -excess[index - 1] / (excess[index] - excess[index - 1])
            crossing = feed[index - 1] + share * (feed[index] - feed[index - 1])
            middle = drops[index - 1] + share * (drops[index] - drops[index - 1])
            break
    if crossing is None:
        raise MeasureError("the replica output never crosses the tap in the current sweep")
    resistance, curvature, worst = fit_replica(currents, drops, (middle - 0.15, middle + 0.15))
    return resistance, curvature, worst, crossing


def dac_tau(step, final):
    """Time constant of the trim current after the eight-code step, from its remainder at two moments."""
    time, current = step["time"], step["trimmed"]
    start = current[0]
    if abs(final - start) < 1e-9:
        raise MeasureError("the step moves the trim current by nothing")
    remainders = []
    for after in STEP_WINDOW:
        moment = STEP_AT + after
        if moment > time[-1]:
            raise MeasureError(f"the step record ends at {time[-1]:g} s, before {moment:g} s")
        index = min(range(len(time)), key=lambda position: abs(time[position] - moment))
        remainders.append((final - current[index]) / (final - start))
    if not 0 < remainders[1] < remainders[0] < 1:
        raise MeasureError(f"the step does not settle monotonically: {remainders[0]:.3f} then {remainders[1]:.3f}")
    return (STEP_WINDOW[1] - STEP_WINDOW[0]) / math.log(remainders[0] / remainders[1])


def parameters(folder):
    """The model's parameters from the tables of the replica and block decks in folder."""
    folder = Path(folder)
    replica_table = read_table(folder / "model_replica.txt")
    codes_on = read_table(folder / "model_codes_on.txt")
    codes_off = read_table(folder / "model_codes_off.txt")
    sweep = read_table(folder / "model_supply.txt")
    step = read_table(folder / "model_step.txt")
    for table, names in ((codes_on, ("reference", "trimmed", "supply")),
                         (replica_table, ("supply", "replica", "tap", "feed"))):
        for name in names:
            if name not in table:
                raise MeasureError(f"a table of the model's decks has no column {name}")

    current, supply, sensitivity = reference(codes_on, sweep)
    gains = dac_gains(codes_on)
    resistance, curvature, _, _ = replica(replica_table)
    values = {
        "reference_current": current,
        "reference_vdd": supply,
        "reference_supply_sensitivity": sensitivity,
        "dac_half_gain": half_gain(codes_on, codes_off),
        "dac_tau": dac_tau(step, codes_on["trimmed"][STEP_TO]),
        "replica_resistance": resistance,
        "replica_curvature": curvature,
        "divider_ratio": replica_table["tap"][0] / replica_table["supply"][0],
    }
    values.update({f"dac_gain_{code}": gain for code, gain in enumerate(gains)})
    return values


def write_parameters(path, values, corner):
    lines = [f"# written by the model bench's characterisation at {corner}\n"]
    lines += [f"{name} {value:.10g}\n" for name, value in values.items()]
    Path(path).write_text("".join(lines))


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected a name and a value")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    return values


def sigma(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise MeasureError(f"{len(values)} values give no spread")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


COPIES = 30
TRIALS = 9
SPAN = 25e-3
FIRST_STROBE, PERIOD, READ_AFTER = 0.1e-6, 150e-9, 45e-9


def copies_deck(header, netlist, count=COPIES, trials=TRIALS, span=SPAN):
    """Deck of count comparators, each between a 12 kohm replica source and a divider copy of its own.

    Every copy finds its offset by bisection against its own undisturbed tap, one trial a strobe,
    and the deck echoes a line 'copy INDEX OFFSET TAP' for each."""
    finish = FIRST_STROBE + (trials - 1) * PERIOD + 50e-9
    lines = [
        "skycalbias comparator and divider copies under mismatch\n",
        f".include {header}\n",
        f".include {netlist}\n",
        "\n",
        "vdd vdd 0 {vdd}\n",
        "\n",
        "* strobe as in the whole circuit, one kit buffer a copy\n",
        f"vclock strobe_source 0 pulse(0 {{vdd}} {FIRST_STROBE:g} 1n 1n 49n {PERIOD:g})\n",
        "rclock strobe_source strobe_in 50\n",
    ]
    for index in range(count):
        lines += [
            "\n",
            f"vreplica{index} replica_source{index} 0 dc {{2 * vdd / 3}}\n",
            f"xreplica_r{index} replica_source{index} inp{index} 0 sky130_fd_pr__res_high_po w=1.41 l=51\n",
            f"xdivider{index} vdd 0 inn{index} vgate{index} divider\n",
            f"xstrobe{index} strobe_in 0 0 vdd vdd strobe{index} sky130_fd_sc_hd__buf_2\n",
            f"xdut{index} vdd 0 inp{index} inn{index} strobe{index} cmp{index} strongarm\n",
            f"xload{index} cmp{index} 0 0 vdd vdd cmp_load{index} sky130_fd_sc_hd__buf_1\n",
        ]

    lines += [
        "\n.control\n",
        "option numdgt=10\n",
        "stop when time = 1n\n",
        f"tran 1n {finish:g}\n",
        "let last = length(time) - 1\n",
    ]
    for index in range(count):
        lines += [
            f"let tap{index} = v(inn{index})[last]\n",
            f"let lower{index} = {-span:g}\n",
            f"let upper{index} = {span:g}\n",
        ]
    lines.append("let strobes = 0\n")
    lines.append(f"repeat {trials}\n")
    for index in range(count):
        lines += [
            f"  let input{index} = tap{index} + (lower{index} + upper{index}) / 2\n",
            f"  alter vreplica{index} dc = input{index}\n",
        ]
    lines += [
        f"  let moment = {FIRST_STROBE:g} + strobes * {PERIOD:g} + {READ_AFTER:g}\n",
        "  stop when time = $&moment\n",
        "  resume\n",
        "  let strobes = strobes + 1\n",
        "  let last = length(time) - 1\n",
        "  let middle = v(vdd)[last] / 2\n",
    ]
    for index in range(count):
        lines += [
            f"  if v(cmp{index})[last] > middle\n",
            f"    let upper{index} = (lower{index} + upper{index}) / 2\n",
            "  else\n",
            f"    let lower{index} = (lower{index} + upper{index}) / 2\n",
            "  end\n",
        ]
    lines.append("end\n")
    for index in range(count):
        lines += [
            f"let offset{index} = (lower{index} + upper{index}) / 2\n",
            f'echo "copy {index} $&offset{index} $&tap{index}"\n',
        ]
    lines += [".endc\n", ".end\n"]
    return "".join(lines)


def copies(log_text, count=COPIES, span=SPAN):
    """Offsets and taps of the copies from the deck's echoed lines; an offset at the edge of the span fails."""
    found = {}
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "copy":
            try:
                found[int(fields[1])] = (float(fields[2]), float(fields[3]))
            except ValueError:
                raise MeasureError(f"unreadable copy line: {line.strip()}") from None
    if sorted(found) != list(range(count)):
        raise MeasureError(f"{len(found)} copies reported, expected {count}")
    offsets = [found[index][0] for index in range(count)]
    taps = [found[index][1] for index in range(count)]
    edge = span * (1 - 2.0 ** -(TRIALS - 1))
    for index, offset in enumerate(offsets):
        if abs(offset) >= edge:
            raise MeasureError(f"copy {index} flips at the edge of the {span * 1e3:g} mV span")
    return offsets, taps


def spread(offsets, divider_offsets):
    """Mean and sigma of the comparator offsets and sigma of the divider offsets; copies that are all alike
    mean the mismatch switch was off, which fails."""
    comparator_sigma = sigma(offsets)
    divider_sigma = sigma(divider_offsets)
    if comparator_sigma < 1e-5 or divider_sigma < 1e-6:
        raise MeasureError(f"the mismatch copies show no spread ({comparator_sigma * 1e3:.4f} mV of comparator "
                           f"and {divider_sigma * 1e3:.4f} mV of divider sigma), so the mismatch switch is off")
    return sum(offsets) / len(offsets), comparator_sigma, divider_sigma
