import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import characterisation, dac_copies, tracking
from measure.model_yield import (CYCLE_HEADER, SWEEP_HEADER, calibration_yield, cycle_share, read_calibrations,
                                 read_parts, sweep_yield)
from measure.waveform import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
CALIBRATIONS = 1000
SEED = 7
MODEL_SOURCES = ["model/parameters.sv", "model/random.sv", "model/mismatch.sv", "-y", "model",
                 "model/skycalbias_model.sv", "rtl/cal_search.sv", "benches/model_calibrations.sv"]
NOISE_BAND = 1e9
TOP_STOP = 4.2e-6
TEMPERATURES = (-40.0, -5.0, 27.0, 105.0)
DAC_COPIES = 30
WORKERS = 2

# tracking: 10 mV of 1 MHz ripple, a sweep at 0.2 K/us (one code in about 30 us, against about 3.4 us for a
# tracking step), the window of track_yield, and the decisions a part is held for in track_cycle
RIPPLE = 0.01
SWEEP_RATE = 0.2
TRACK_WINDOW = 30e-3
CYCLE_DECISIONS = 2000


class Run:
    """The corner's environment from signoff, and the run folder's files."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.temperature = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise MeasureError(f"no {missing} in the environment; run through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")

    def deck(self, name, text, folder=None):
        path = (folder or self.folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    def template(self, name, values=None, header=None, folder=None):
        text = characterisation.assemble(ROOT / "benches" / name, header or self.header, self.netlist)
        for key, value in (values or {}).items():
            text, count = re.subn(rf"(^\.param\b.*\b{key}\s*=\s*)\S+", rf"\g<1>{value:.6g}", text, flags=re.MULTILINE)
            if count != 1:
                raise MeasureError(f"{name}: no .param {key} to set")
        return self.deck(name, text, folder)


def spice(deck):
    """Runs one deck in its folder; its log is returned, and an ngspice error or a failed run raises."""
    log = deck.with_suffix(".log")
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE) or "no such vector" in line or "no such variable" in line:
            raise MeasureError(f"{deck.name}: {line.strip()}")
    return text


def build_model(folder):
    objects = folder / "model_obj"
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "--build-jobs", "1",
               "--top-module", "model_calibrations", "-Mdir", str(objects), "-o", "model_calibrations"] + MODEL_SOURCES
    log = folder / "verilator.log"
    with log.open("w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"the model did not build, see {log}")
    return objects / "model_calibrations"


def run_model(binary, folder, name, settings):
    """Runs the built model with the +NAME=VALUE settings; returns the path of its table and its log."""
    csv = folder / f"{name}.csv"
    arguments = [str(binary), f"+seed={SEED}", f"+csv={csv}"]
    arguments += [f"+{key}={value:.6e}" if isinstance(value, float) else f"+{key}={value}"
                  for key, value in settings.items()]
    log = folder / f"{name}.log"
    with log.open("w") as output:
        result = subprocess.run(arguments, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"the model's {name} run stopped, see {log}")
    return csv, log.read_text()


def passed(log, name, expected):
    """The model's own count of passed parts, which must agree with the share read from its table."""
    found = re.search(r"^passed = (\d+)$", log, re.MULTILINE)
    if not found or int(found.group(1)) != expected:
        raise MeasureError(f"the model's {name} count disagrees with its table")


def characterise(run, temperature):
    """Replica first, for the feed voltage, then the reference, for the current that feeds the trim deck, then the
    trim deck, at the corner's process and supply and the given temperature, in a folder of its own."""
    folder = run.folder / f"temperature_{temperature:g}"
    header = run.deck("header.spice", characterisation.temperature_header(run.header.read_text(), temperature), folder)
    spice(run.template("model_replica.sp", {"probe_current": characterisation.PROBE_CURRENT}, header, folder))
    replica_table = read_table(folder / "model_replica.txt")
    _, _, worst, feed = characterisation.replica(replica_table)
    spice(run.template("model_reference.sp", {"feed": feed}, header, folder))
    current, _, _ = characterisation.reference(read_table(folder / "model_supply.txt"))
    spice(run.template("model_blocks.sp", {"feed": feed, "reference_current": current}, header, folder))
    return characterisation.parameters(folder), worst, feed


def dac_copy(run, sample, reference_current, feed):
    """The trim DAC's terms in one copy of the core under mismatch, seeded with its sample number."""
    folder = run.folder / "dac_copies" / f"copy_{sample}"
    header = run.deck("header.spice", characterisation.mismatch_header(run.header.read_text(), sample), folder)
    deck = run.deck("dac_copy.sp", dac_copies.copy_deck(header.resolve(), run.netlist.resolve(), reference_current,
                                                        feed), folder)
    spice(deck)
    gains, sink = dac_copies.copy_gains(read_table(folder / "dac_copy.txt"), reference_current)
    return dac_copies.terms(gains, sink)


def noise_estimate(run):
    """Comparator pair over the band and the sampled resistor noise, added in power, in volts."""
    text = spice(run.template("model_noise.sp"))
    found = dict(re.findall(r"^(comparator|sources) (\S+)$", text, re.MULTILINE))
    if set(found) != {"comparator", "sources"}:
        raise MeasureError("the noise deck reported no totals")
    comparator, sources = float(found["comparator"]), float(found["sources"])
    if sources <= 1e-6:
        raise MeasureError(f"the resistors make {sources:g} V of noise, so .noise leaves them silent")
    if comparator <= 0:
        raise MeasureError("the comparator makes no noise")
    return (comparator ** 2 + sources ** 2) ** 0.5, comparator, sources


def mismatch(run):
    # one run a copy, seeded 1 to 30 as signoff seeds its mismatch samples, so that the copies draw the same
    # devices as the comparator bench's samples
    (run.folder / "copies").mkdir(exist_ok=True)
    corner = run.header.read_text()
    logs = []
    for sample in range(1, characterisation.COPIES + 1):
        header = run.deck(f"copies/header_{sample}.spice", characterisation.mismatch_header(corner, sample))
        deck = run.deck(f"copies/copy_{sample}.sp",
                        characterisation.copy_deck(header.resolve(), run.netlist.resolve()))
        logs.append(spice(deck))
    offsets, taps = characterisation.copies(logs)
    nominal = 2 * run.vdd / 3
    return offsets, [tap - nominal for tap in taps]


def print_spread(offsets, divider_offsets, noise, replica_worst):
    comparator_mean, comparator_sigma, divider_sigma = characterisation.spread(offsets, divider_offsets)
    total_noise, comparator_noise, source_noise = noise
    print(f"comparator_mean_mv = {comparator_mean * 1e3:.3f}")
    print(f"comparator_sigma_mv = {comparator_sigma * 1e3:.3f}")
    print(f"divider_sigma_mv = {divider_sigma * 1e3:.3f}")
    print(f"replica_fit_mv = {replica_worst * 1e3:.3f}")
    print(f"note: noise_mv is an estimate from .noise: the input pair early in its integration phase over "
          f"{NOISE_BAND / 1e9:g} GHz ({comparator_noise * 1e3:.3f} mV) and the resistor noise sampled on the "
          f"input capacitors ({source_noise * 1e3:.3f} mV)")
    print(f"noise_mv = {total_noise * 1e3:.3f}")
    return {"comparator_mean": comparator_mean, "comparator_sigma": comparator_sigma, "divider_sigma": divider_sigma,
            "noise": total_noise}


def prepare(run, temperatures, dac_copy_count=0):
    """Parameters at the given temperatures, the comparator and divider spread with the noise, the built model, and
    the DAC copies' errors when asked for, written to dac_copies.txt."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        at_corner = pool.submit(characterise, run, run.temperature)
        comparator_copies = pool.submit(mismatch, run)
        others = {temperature: pool.submit(characterise, run, temperature)
                  for temperature in temperatures if temperature != run.temperature}
        noise = pool.submit(noise_estimate, run)
        building = pool.submit(build_model, run.folder)
        values, replica_worst, feed = at_corner.result()
        copies = [pool.submit(dac_copy, run, sample, values["reference_current"], feed)
                  for sample in range(1, dac_copy_count + 1)]

        sets = {run.temperature: values}
        sets.update({temperature: job.result()[0] for temperature, job in others.items()})
        parameters = run.folder / "model_parameters.txt"
        characterisation.write_parameters(parameters, sorted(sets.items()), run.corner)
        offsets, divider_offsets = comparator_copies.result()
        spread = print_spread(offsets, divider_offsets, noise.result(), replica_worst)
        binary = building.result()
        terms = [job.result() for job in copies]
    settings = dict(spread, model=parameters, vdd=run.vdd, temperature=run.temperature, calibrations=CALIBRATIONS)
    if terms:
        table, means = dac_copies.errors(terms)
        settings["copies"] = run.folder / "dac_copies.txt"
        dac_copies.write_copies(settings["copies"], table)
        print(f"dac_copies = {len(table)}")
        print(f"dac_carry_sigma_lsb = {dac_copies.carry_sigma_lsb(table, means):.3f}")
    return binary, settings


def model_bench():
    """cal_yield: the blocks at the corner's temperature, the comparator and divider copies, and 1000 foreground
    calibrations."""
    run = Run()
    binary, common = prepare(run, [run.temperature])
    csv, log = run_model(binary, run.folder, "calibrations", dict(common, mode="search", ripple=0.0, track=0))
    records = read_calibrations(csv)
    yield_pct, worst = calibration_yield(records, CALIBRATIONS)
    passed(log, "calibrations", round(yield_pct * CALIBRATIONS / 100))
    codes = [code for _, code, _ in records]
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    print(f"error_worst_mv = {worst:.3f}")
    print(f"yield_pct = {yield_pct:.1f}")


def tracking_bench():
    """track_yield and track_cycle: the blocks at four temperatures, the comparator, divider and DAC copies, and
    1000 parts swept over temperature with track high and low, and 1000 held with track high."""
    run = Run()
    binary, common = prepare(run, sorted(set(TEMPERATURES) | {run.temperature}), DAC_COPIES)
    common["ripple"] = RIPPLE
    runs = {
        "track_sweep": dict(common, mode="sweep", track=1, rate=SWEEP_RATE, window=TRACK_WINDOW,
                            trace=run.folder / "track_trace.csv"),
        "held_sweep": dict(common, mode="sweep", track=0, rate=SWEEP_RATE, window=TRACK_WINDOW,
                           trace=run.folder / "held_trace.csv"),
        "track_cycle": dict(common, mode="cycle", track=1, decisions=CYCLE_DECISIONS),
    }
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(run_model, binary, run.folder, name, settings) for name, settings in runs.items()}
        results = {name: job.result() for name, job in jobs.items()}

    for name, figure in (("track_sweep", "track"), ("held_sweep", "held")):
        csv, log = results[name]
        parts = read_parts(csv, SWEEP_HEADER, CALIBRATIONS)
        share, worst = sweep_yield(parts, TRACK_WINDOW * 1e3)
        passed(log, name, round(share * CALIBRATIONS / 100))
        print(f"{figure}_yield_pct = {share:.1f}")
        print(f"{figure}_worst_mv = {worst:.3f}")

    csv, log = results["track_cycle"]
    parts = read_parts(csv, CYCLE_HEADER, CALIBRATIONS)
    share, most = cycle_share(parts)
    passed(log, "track_cycle", CALIBRATIONS - round(share * CALIBRATIONS / 100))
    print(f"cycle_moves_most = {most}")
    print(f"cycle_pct = {share:.1f}")


def transistor_code(run, link):
    """Final code of the whole circuit's first search, from a copy of the top deck that stops after it."""
    text = (ROOT / "benches" / "top.sp").read_text()
    if ".control" not in text:
        raise MeasureError("the top deck has no .control block")
    title, _, body = text[: text.index(".control")].partition("\n")

    body = linked(body, link)
    moment = TOP_STOP - 0.1e-6
    deck = "".join([
        title + "\n",
        f".include {run.header}\n",
        f".include {run.netlist}\n",
        body,
        ".control\n",
        f"tran 1n {TOP_STOP:g}\n",
        "let supply = v(vdd)\n",
        "let high = supply[length(supply) - 1] / 2\n",
        "meas tran ready_first when v(ready)=$&high rise=1\n",
        f"meas tran bit0 find v(code0) at={moment:g}\n",
        f"meas tran bit1 find v(code1) at={moment:g}\n",
        f"meas tran bit2 find v(code2) at={moment:g}\n",
        f"meas tran bit3 find v(code3) at={moment:g}\n",
        f"meas tran bit4 find v(code4) at={moment:g}\n",
        f"meas tran bit5 find v(code5) at={moment:g}\n",
        "let code = (bit0 gt high) + 2 * (bit1 gt high) + 4 * (bit2 gt high) + 8 * (bit3 gt high)"
        " + 16 * (bit4 gt high) + 32 * (bit5 gt high)\n",
        'echo "ready $&ready_first"\n',
        'echo "transistor_code $&code"\n',
        ".endc\n",
        ".end\n",
    ])
    output = spice(run.deck("agreement_top.sp", deck))
    ready = re.search(r"^ready (\S+)$", output, re.MULTILINE)
    code = re.search(r"^transistor_code (\S+)$", output, re.MULTILINE)
    if not ready or not code:
        raise MeasureError("the whole circuit never raised ready")
    if float(ready.group(1)) > moment - 0.1e-6:
        raise MeasureError(f"ready rose at {float(ready.group(1)) * 1e6:.2f} us, too late to read the code")
    return int(float(code.group(1)))


def link_search(run):
    """The compiled search, linked into the run folder."""
    # ngspice lowers the case of a model's sim_args, so the search is linked into the run folder by a
    # lower-case name, as signoff does for the decks it runs itself
    search = ROOT / "build" / "rtl" / "cal_search_cosim.vvp"
    if not search.is_file():
        raise MeasureError(f"{search}: no such file; make builds it")
    link = run.folder / "cal_search_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(search)
    return link


def linked(text, link):
    """A deck's text with the search's path at its link and the project's root written out."""
    if "$ROOT/build/rtl/cal_search_cosim.vvp" not in text:
        raise MeasureError("the deck does not run the search through d_cosim")
    return text.replace("$ROOT/build/rtl/cal_search_cosim.vvp", link.name).replace("$ROOT", str(ROOT))


def transistor_step(run, link):
    """Codes of the whole circuit on transistors at ready and after its supply step, with track high."""
    text = characterisation.assemble(ROOT / "benches" / "agreement_step.sp", run.header, run.netlist)
    spice(run.deck("agreement_step.sp", linked(text, link)))
    table = read_table(run.folder / "agreement_step.txt")
    ready, ready_code, final_code, last_move = tracking.step_figures(table)
    supply = table["v(vdd)"]
    stepped = [moment for moment, value in zip(table["time"], supply)
               if abs(value - supply[0]) > abs(supply[-1] - supply[0]) / 2]
    if not stepped or stepped[0] < ready:
        raise MeasureError("the supply does not step after ready")
    return ready_code, final_code, last_move, supply[0], supply[-1], stepped[0], table["time"][-1]


def agreement_bench():
    run = Run()

    def model():
        values, _, _ = characterise(run, run.temperature)
        parameters = run.folder / "model_parameters.txt"
        characterisation.write_parameters(parameters, [(run.temperature, values)], run.corner)
        binary = build_model(run.folder)
        common = {"model": parameters, "vdd": run.vdd, "temperature": run.temperature, "calibrations": 1,
                  "comparator_mean": 0.0, "comparator_sigma": 0.0, "divider_sigma": 0.0, "noise": 0.0,
                  "ripple": 0.0}
        csv, _ = run_model(binary, run.folder, "agreement", dict(common, mode="search", track=0))
        return binary, common, read_calibrations(csv)[0]

    link = link_search(run)
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(transistor_code, run, link), pool.submit(transistor_step, run, link), pool.submit(model)]
        transistors, step, (binary, common, (_, model_code, model_error)) = [job.result() for job in jobs]
    print(f"transistor_code = {transistors}")
    print(f"model_code = {model_code}")
    print(f"model_error_mv = {model_error:.3f}")
    print(f"code_delta = {abs(model_code - transistors)}")

    # the model steps its supply as the transistors' deck did, read back from that deck
    ready_code, final_code, last_move, start, finish, step_at, stop_at = step
    _, log = run_model(binary, run.folder, "agreement_step",
                       dict(common, vdd=start, mode="step", track=1, final_vdd=finish,
                            step_at=step_at * 1e9, stop_at=stop_at * 1e9))
    found = dict(re.findall(r"^(ready_code|final_code|last_move_us) = (\S+)$", log, re.MULTILINE))
    if set(found) != {"ready_code", "final_code", "last_move_us"}:
        raise MeasureError("the model's step run printed no codes")
    print(f"step_supply_mv = {(finish - start) * 1e3:.1f}")
    print(f"transistor_ready_code = {ready_code}")
    print(f"transistor_tracked_code = {final_code}")
    print(f"transistor_last_move_us = {last_move * 1e6:.2f}")
    print(f"model_ready_code = {int(found['ready_code'])}")
    print(f"model_tracked_code = {int(found['final_code'])}")
    print(f"model_last_move_us = {float(found['last_move_us']):.2f}")
    print(f"track_code_delta = {abs(int(found['final_code']) - final_code)}")


def main(arguments):
    benches = {"model": model_bench, "tracking": tracking_bench, "agreement": agreement_bench}
    if len(arguments) != 1 or arguments[0] not in benches:
        print(f"usage: model_bench.py {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        benches[arguments[0]]()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
