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


def mismatch_header(text, sample):
    """The corner's header with the mismatch switch on and the seed set to sample, as signoff writes the header of
    its mismatch sample of that number."""
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.MULTILINE | re.IGNORECASE)
    seed = re.compile(r"^(\.options?\b.*?\bseed\s*=\s*)\d+", re.MULTILINE | re.IGNORECASE)
    found = switch.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the header sets MC_MM_SWITCH=0 on {len(found)} lines, expected 1")
    seeds = seed.findall(text)
    if len(seeds) != 1:
        raise MeasureError(f"the header sets the seed on {len(seeds)} lines, expected 1")
    return seed.sub(rf"\g<1>{sample}", switch.sub(".param MC_MM_SWITCH=1", text))


def supply_slope(volts, values, name):
    """Middle value of a sweep of the supply 50 mV each way and its relative slope against the supply."""
    if len(volts) != 3 or volts[-1] - volts[0] < 1e-3:
        raise MeasureError(f"the {name}'s supply sweep has not three points across a span")
    if values[1] <= 0:
        raise MeasureError(f"the {name} reads {values[1]:g} at the corner's supply")
    return values[1], (values[-1] - values[0]) / (volts[-1] - volts[0]) / values[1]


def reference(supply_sweep):
    """Reference current at the corner's supply, the middle of the sweep, the supply there, and the current's
    relative slope against the supply."""
    current, sensitivity = supply_slope(supply_sweep["supply"], supply_sweep["reference"], "reference")
    return current, supply_sweep["supply"][1], sensitivity


def whole_codes(table):
    """The rows of a sweep in quarter codes that fall on whole codes."""
    sweep = next(iter(table.values()))
    keep = [index for index, value in enumerate(sweep) if abs(value - round(value)) < 1e-6]
    return {name: [values[index] for index in keep] for name, values in table.items()}


def dac_gains(codes_on):
    """Trim current at every whole code (half cell on) over the reference current."""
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


def probe_gains(codes_off, probe_down, probe_up):
    """Currents of the two probe units over the reference, averaged over the codes swept with the half cell off:
    the - probe's share taken from the replica feed, and the + probe's sink at the replica output."""
    for table, names in ((probe_down, ("reference", "trimmed")), (probe_up, ("reference", "sink"))):
        if any(len(table.get(name, [])) != len(HALF_CODES) for name in names):
            raise MeasureError(f"a probe sweep has no {len(HALF_CODES)} codes of {' and '.join(names)}")
    down = [(before - after) / base for before, after, base in
            zip(codes_off["trimmed"], probe_down["trimmed"], probe_down["reference"])]
    # the sink draws current out of its source, so ngspice reads it negative
    up = [-sink / base for sink, base in zip(probe_up["sink"], probe_up["reference"])]
    if min(down) <= 0 or min(up) <= 0:
        raise MeasureError("a probe unit draws no current")
    return sum(up) / len(up), sum(down) / len(down)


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


def crossing(table):
    """Index and share between sweep points where the replica output meets the tap, with the feed voltage and
    the replica's drop there."""
    supply, output, tap, feed = table["supply"], table["replica"], table["tap"], table["feed"]
    drops = [rail - value for rail, value in zip(supply, output)]
    excess = [drop - (rail - level) for drop, rail, level in zip(drops, supply, tap)]
    for index in range(1, len(excess)):
        if excess[index - 1] < 0 <= excess[index]:
            share = -excess[index - 1] / (excess[index] - excess[index - 1])
            return (index, share, feed[index - 1] + share * (feed[index] - feed[index - 1]),
                    drops[index - 1] + share * (drops[index] - drops[index - 1]))
    raise MeasureError("the replica output never crosses the tap in the current sweep")


def at_crossing(table, values):
    """values of a sweep with the replica's feed currents, interpolated at the crossing of table."""
    index, share, _, _ = crossing(table)
    if len(values) != len(table["replica"]):
        raise MeasureError("a replica sweep has not the points of the plain one")
    return values[index - 1] + share * (values[index] - values[index - 1])


def replica(table):
    """Replica drop against its current, fitted over the currents within 150 mV of the crossing with the tap,
    and the feed voltage at that crossing."""
    currents = next(iter(table.values()))
    drops = [rail - value for rail, value in zip(table["supply"], table["replica"])]
    _, _, feed, middle = crossing(table)
    resistance, curvature, worst = fit_replica(currents, drops, (middle - 0.15, middle + 0.15))
    return resistance, curvature, worst, feed


def replica_supply_slope(table, low, high):
    """Supply at the crossing, and the change of the replica's drop per volt of supply at the crossing's feed
    current, from sweeps of the same feed currents at a lower and a higher supply."""
    drops = [at_crossing(table, [rail - value for rail, value in zip(sweep["supply"], sweep["replica"])])
             for sweep in (low, high)]
    span = at_crossing(table, high["supply"]) - at_crossing(table, low["supply"])
    if span < 1e-3:
        raise MeasureError("the replica's supply sweeps have no span")
    return at_crossing(table, table["supply"]), (drops[1] - drops[0]) / span


def dac_supply_sensitivity(table):
    """Relative slope of the trim current over the reference against the supply, at one code."""
    gains = [trimmed / reference for trimmed, reference in zip(table["trimmed"], table["reference"])]
    return supply_slope(table["supply"], gains, "trim current")[1]


def probe_resistance(table, probed, probe_current):
    """Added drop of the replica output over the current sunk there by the + probe, at the crossing."""
    if len(probed["replica"]) != len(table["replica"]):
        raise MeasureError("the probed replica sweep has not the points of the plain one")
    added = [plain - low for plain, low in zip(table["replica"], probed["replica"])]
    resistance = at_crossing(table, added) / probe_current
    if resistance <= 0:
        raise MeasureError("the probe's sink does not pull the replica output down")
    return resistance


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


PROBE_CURRENT = 1e-6


def parameters(folder):
    """The model's parameters from the tables of the replica and block decks in folder."""
    folder = Path(folder)
    replica_table = read_table(folder / "model_replica.txt")
    replica_probed = read_table(folder / "model_replica_probe.txt")
    replica_low = read_table(folder / "model_replica_low.txt")
    replica_high = read_table(folder / "model_replica_high.txt")
    dac_supply = read_table(folder / "model_dac_supply.txt")
    codes_on = whole_codes(read_table(folder / "model_codes_on.txt"))
    codes_off = read_table(folder / "model_codes_off.txt")
    probe_down = read_table(folder / "model_probe_down.txt")
    probe_up = read_table(folder / "model_probe_up.txt")
    sweep = read_table(folder / "model_supply.txt")
    step = read_table(folder / "model_step.txt")
    for table, names in ((codes_on, ("reference", "trimmed", "supply")),
                         (replica_table, ("supply", "replica", "tap", "feed")), (replica_probed, ("replica",))):
        for name in names:
            if name not in table:
                raise MeasureError(f"a table of the model's decks has no column {name}")

    current, supply, sensitivity = reference(sweep)
    gains = dac_gains(codes_on)
    resistance, curvature, _, _ = replica(replica_table)
    up_gain, down_gain = probe_gains(codes_off, probe_down, probe_up)
    replica_vdd, replica_slope = replica_supply_slope(replica_table, replica_low, replica_high)
    values = {
        "reference_current": current,
        "reference_vdd": supply,
        "reference_supply_sensitivity": sensitivity,
        "dac_half_gain": half_gain(codes_on, codes_off),
        "dac_probe_up_gain": up_gain,
        "dac_probe_down_gain": down_gain,
        "dac_supply_sensitivity": dac_supply_sensitivity(dac_supply),
        "dac_tau": dac_tau(step, codes_on["trimmed"][STEP_TO]),
        "replica_resistance": resistance,
        "replica_curvature": curvature,
        "replica_probe_resistance": probe_resistance(replica_table, replica_probed, PROBE_CURRENT),
        "replica_vdd": replica_vdd,
        "replica_supply_slope": replica_slope,
        "divider_ratio": replica_table["tap"][0] / replica_table["supply"][0],
    }
    values.update({f"dac_gain_{code}": gain for code, gain in enumerate(gains)})
    return values


def write_parameters(path, sets, corner):
    """One set of parameters for each temperature, in rising order, each opened by its temperature line."""
    temperatures = [temperature for temperature, _ in sets]
    if not temperatures or temperatures != sorted(set(temperatures)):
        raise MeasureError(f"temperatures {temperatures} do not rise")
    lines = [f"# written by the model bench's characterisation at {corner}\n"]
    for temperature, values in sets:
        lines.append(f"temperature {temperature:g}\n")
        lines += [f"{name} {value:.10g}\n" for name, value in values.items()]
    Path(path).write_text("".join(lines))


def read_parameters(path):
    """The sets of a parameter file as (temperature, values) pairs; a file without temperature lines holds one set
    at 27 C, as the model reads it."""
    sets = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected a name and a value")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {fields[1]!r} is not a number") from None
        if fields[0] == "temperature":
            sets.append((value, {}))
        else:
            if not sets:
                sets.append((27.0, {}))
            sets[-1][1][fields[0]] = value
    return sets


def temperature_header(text, temperature):
    """The corner's header at another temperature."""
    pattern = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the header sets the temperature on {len(found)} lines, expected 1")
    return pattern.sub(f".temp {temperature:g}", text)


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


def copy_deck(header, netlist, trials=TRIALS, span=SPAN):
    """Deck of one comparator between a 12 kohm replica source and a divider of its own.

    The copy finds its offset by bisection against its undisturbed tap, one trial a strobe, and the deck echoes
    a line 'copy OFFSET TAP'."""
    finish = FIRST_STROBE + (trials - 1) * PERIOD + 50e-9
    lines = [
        "skycalbias comparator and divider copy under mismatch\n",
        f".include {header}\n",
        f".include {netlist}\n",
        "\n",
        "vdd vdd 0 {vdd}\n",
        "\n",
        "* instances in the comparator bench's order\n",
        "* the kit draws mismatch in instance order, so under the same seed this copy's devices are the\n",
        "* comparator bench's sample\n",
        "vreplica replica_source 0 dc {2 * vdd / 3}\n",
        "xreplica_r replica_source inp 0 sky130_fd_pr__res_high_po w=1.41 l=51\n",
        "xdivider vdd 0 inn vgate divider\n",
        f"vclock strobe_source 0 pulse(0 {{vdd}} {FIRST_STROBE:g} 1n 1n 49n {PERIOD:g})\n",
        "rclock strobe_source strobe_in 50\n",
        "xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2\n",
        "xdut vdd 0 inp inn strobe cmp strongarm\n",
        "xload cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__buf_1\n",
        "\n.control\n",
        "option numdgt=10\n",
        "stop when time = 1n\n",
        f"tran 1n {finish:g}\n",
        "let tap = v(inn)[length(time) - 1]\n",
        f"let lower = {-span:g}\n",
        f"let upper = {span:g}\n",
        "let strobes = 0\n",
        "\n",
        f"repeat {trials}\n",
        "  let trial = (lower + upper) / 2\n",
        "  let input = tap + trial\n",
        "  alter vreplica dc = input\n",
        f"  let moment = {FIRST_STROBE:g} + strobes * {PERIOD:g} + {READ_AFTER:g}\n",
        "  stop when time = $&moment\n",
        "  resume\n",
        "  let strobes = strobes + 1\n",
        "  let last = length(time) - 1\n",
        "  if v(cmp)[last] > v(vdd)[last] / 2\n",
        "    let upper = trial\n",
        "  else\n",
        "    let lower = trial\n",
        "  end\n",
        "end\n",
        "\n",
        "let offset = (lower + upper) / 2\n",
        'echo "copy $&offset $&tap"\n',
        ".endc\n",
        ".end\n",
    ]
    return "".join(lines)


def copy_result(log_text, span=SPAN):
    """Offset and tap of one copy from its deck's echoed line; an offset at the edge of the span fails."""
    found = [fields for fields in (line.split() for line in log_text.splitlines()) if fields[:1] == ["copy"]]
    if len(found) != 1 or len(found[0]) != 3:
        raise MeasureError(f"{len(found)} copy lines in the log, expected one with an offset and a tap")
    try:
        offset, tap = float(found[0][1]), float(found[0][2])
    except ValueError:
        raise MeasureError(f"unreadable copy line: {' '.join(found[0])}") from None
    edge = span * (1 - 2.0 ** -(TRIALS - 1))
    if abs(offset) >= edge:
        raise MeasureError(f"the copy flips at the edge of the {span * 1e3:g} mV span")
    return offset, tap


def copies(log_texts, count=COPIES, span=SPAN):
    """Offsets and taps of the copies from their logs, one log a copy in the order of their seeds."""
    if len(log_texts) != count:
        raise MeasureError(f"{len(log_texts)} copies run, expected {count}")
    offsets, taps = [], []
    for sample, text in enumerate(log_texts, start=1):
        try:
            offset, tap = copy_result(text, span)
        except MeasureError as error:
            raise MeasureError(f"copy {sample}: {error}") from None
        offsets.append(offset)
        taps.append(tap)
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
