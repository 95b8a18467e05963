import os
import re
import subprocess
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import characterisation
from measure.model_yield import calibration_yield, read_calibrations
from measure.waveform import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
CALIBRATIONS = 1000
SEED = 7
MODEL_SOURCES = ["model/parameters.sv", "model/random.sv", "-y", "model", "model/skycalbias_model.sv",
                 "rtl/cal_search.sv", "benches/model_calibrations.sv"]
NOISE_BAND = 1e9
TOP_STOP = 4.2e-6


class Run:
    """The corner's environment from signoff, and the run folder's files."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise MeasureError(f"no {missing} in the environment; run through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")

    def deck(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def template(self, name, values=None, header=None):
        text = characterisation.assemble(ROOT / "benches" / name, header or self.header, self.netlist)
        for key, value in (values or {}).items():
            text, count = re.subn(rf"(^\.param\b.*\b{key}\s*=\s*)\S+", rf"\g<1>{value:.6g}", text, flags=re.MULTILINE)
            if count != 1:
                raise MeasureError(f"{name}: no .param {key} to set")
        return self.deck(name, text)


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


def parallel(*jobs):
    """Runs each job in a thread of its own and returns their results; the first failure raises."""
    results, failures = [None] * len(jobs), []

    def work(index, job):
        try:
            results[index] = job()
        except Exception as error:
            failures.append(error)

    threads = [threading.Thread(target=work, args=(index, job)) for index, job in enumerate(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]
    return results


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


def calibrate(binary, folder, parameters, vdd, count, comparator_mean, comparator_sigma, divider_sigma, noise,
              csv):
    arguments = [str(binary), f"+model={parameters}", f"+vdd={vdd:.6f}", f"+calibrations={count}", f"+seed={SEED}",
                 f"+comparator_mean={comparator_mean:.6e}", f"+comparator_sigma={comparator_sigma:.6e}",
                 f"+divider_sigma={divider_sigma:.6e}", f"+noise={noise:.6e}", f"+csv={csv}"]
    log = folder / f"{Path(csv).stem}.log"
    with log.open("w") as output:
        result = subprocess.run(arguments, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"the calibrations stopped, see {log}")
    return read_calibrations(csv), log.read_text()


def characterise(run):
    """Replica first, for the feed voltage of the trim deck, then the trim deck; writes the parameter file."""
    spice(run.template("model_replica.sp"))
    replica_table = read_table(run.folder / "model_replica.txt")
    _, _, worst, feed = characterisation.replica(replica_table)
    spice(run.template("model_blocks.sp", {"feed": feed}))
    values = characterisation.parameters(run.folder)
    path = run.folder / "model_parameters.txt"
    characterisation.write_parameters(path, values, run.corner)
    return path, values, worst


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
    header = run.deck("header_mismatch.spice", characterisation.mismatch_header(run.header.read_text()))
    deck = run.deck("model_copies.sp", characterisation.copies_deck(header, run.netlist))
    offsets, taps = characterisation.copies(spice(deck))
    nominal = 2 * run.vdd / 3
    return offsets, [tap - nominal for tap in taps]


def model_bench():
    run = Run()

    def blocks():
        characterised = characterise(run)
        noise = noise_estimate(run)
        binary = build_model(run.folder)
        return characterised, noise, binary

    (characterised, noise, binary), (offsets, divider_offsets) = parallel(blocks, lambda: mismatch(run))
    parameters, values, replica_worst = characterised
    total_noise, comparator_noise, source_noise = noise

    comparator_mean, comparator_sigma, divider_sigma = characterisation.spread(offsets, divider_offsets)
    print(f"comparator_mean_mv = {comparator_mean * 1e3:.3f}")
    print(f"comparator_sigma_mv = {comparator_sigma * 1e3:.3f}")
    print(f"divider_sigma_mv = {divider_sigma * 1e3:.3f}")
    print(f"replica_fit_mv = {replica_worst * 1e3:.3f}")
    print(f"note: noise_mv is an estimate from .noise: the input pair early in its integration phase over "
          f"{NOISE_BAND / 1e9:g} GHz ({comparator_noise * 1e3:.3f} mV) and the resistor noise sampled on the "
          f"input capacitors ({source_noise * 1e3:.3f} mV)")
    print(f"noise_mv = {total_noise * 1e3:.3f}")

    csv = run.folder / "calibrations.csv"
    records, log = calibrate(binary, run.folder, parameters, run.vdd, CALIBRATIONS, comparator_mean,
                             comparator_sigma, divider_sigma, total_noise, csv)
    yield_pct, worst = calibration_yield(records, CALIBRATIONS)
    reported = re.search(r"^passed = (\d+)$", log, re.MULTILINE)
    if not reported or int(reported.group(1)) != round(yield_pct * CALIBRATIONS / 100):
        raise MeasureError("the calibrations' own count disagrees with calibrations.csv")
    codes = [code for _, code, _ in records]
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    print(f"error_worst_mv = {worst:.3f}")
    print(f"yield_pct = {yield_pct:.1f}")


def transistor_code(run):
    """Final code of the whole circuit's first search, from a copy of the top deck that stops after it."""
    text = (ROOT / "benches" / "top.sp").read_text()
    if ".control" not in text:
        raise MeasureError("the top deck has no .control block")
    title, _, body = text[: text.index(".control")].partition("\n")

    # ngspice lowers the case of a model's sim_args, so the search is linked into the run folder by a
    # lower-case name, as signoff does for the decks it runs itself
    search = ROOT / "build" / "rtl" / "cal_search_cosim.vvp"
    if not search.is_file():
        raise MeasureError(f"{search}: no such file; make builds it")
    link = run.folder / "cal_search_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(search)
    body = body.replace("$ROOT/build/rtl/cal_search_cosim.vvp", link.name).replace("$ROOT", str(ROOT))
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


def agreement_bench():
    run = Run()

    def model():
        parameters, _, _ = characterise(run)
        binary = build_model(run.folder)
        csv = run.folder / "agreement.csv"
        records, _ = calibrate(binary, run.folder, parameters, run.vdd, 1, 0.0, 0.0, 0.0, 0.0, csv)
        return records[0]

    transistors, (_, model_code, model_error) = parallel(lambda: transistor_code(run), model)
    print(f"transistor_code = {transistors}")
    print(f"model_code = {model_code}")
    print(f"model_error_mv = {model_error:.3f}")
    print(f"code_delta = {abs(model_code - transistors)}")


def main(arguments):
    benches = {"model": model_bench, "agreement": agreement_bench}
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
