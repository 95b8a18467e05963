from pathlib import Path

import pytest

from benches.drift_post import main as drift_main
from benches.drift_post import slope_mv_per_k, window_edges
from doc.plot_data import (
    calibration_trace,
    deviations_pct,
    drift_curve,
    gain_curve,
    inside_pct,
    model_errors,
    ramp_trace,
    run_file,
    run_temperature,
    sample_currents,
    sweep_trace,
)
from measure.outputs import spread_pct
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
TRACE_HEADER = " time v(vdd) v(rst_n) v(restart) v(ready) code error_mv\n"


def write(path, text):
    path.write_text(text)
    return path


def test_trace_reads_code_error_and_ready(tmp_path):
    text = TRACE_HEADER + " 0 1.8 0 0 0 8 -120\n 1e-6 1.8 1.8 0 0 26 -6.5\n 2e-6 1.8 1.8 0 1.8 26 1.25\n"
    trace = calibration_trace(write(tmp_path / "trace.txt", text))
    assert trace["time_us"] == pytest.approx([0, 1, 2])
    assert trace["code"] == [8, 26, 26]
    assert trace["error_mv"] == [-120, -6.5, 1.25]
    assert trace["ready"] == [False, False, True]
    assert trace["release_us"] == pytest.approx([0.5])
    assert trace["restart_us"] == []


def test_trace_finds_the_restart_after_the_release(tmp_path):
    text = TRACE_HEADER + (
        " 0 1.8 0 0 0 8 -120\n 1e-6 1.8 1.8 0 1.8 26 1.25\n"
        " 2e-6 1.8 1.8 0 1.8 26 1.25\n 3e-6 1.8 1.8 1.8 0 8 -120\n"
    )
    trace = calibration_trace(write(tmp_path / "trace.txt", text))
    assert trace["release_us"] == pytest.approx([0.5])
    assert trace["restart_us"] == pytest.approx([2.5])


@pytest.mark.parametrize("rows", [
    " 0 1.8 0 0 0 8 -120\n 1e-6 1.8 1.8 0 0.2 26 1.25\n",
    " 0 1.8 0 0 0 8 -120\n 1e-6 1.8 1.8 0 1.8 26.5 1.25\n",
    " 0 1.8 0 0 0 8 -120\n 1e-6 1.8 1.8 0 1.8 64 1.25\n",
])
def test_trace_without_ready_or_with_a_bad_code_fails(tmp_path, rows):
    with pytest.raises(MeasureError):
        calibration_trace(write(tmp_path / "trace.txt", TRACE_HEADER + rows))


def test_trace_with_other_columns_fails(tmp_path):
    with pytest.raises(MeasureError):
        calibration_trace(write(tmp_path / "trace.txt", " time v(vdd) code\n 0 1.8 8\n 1e-6 1.8 9\n"))


def test_gain_curve_columns(tmp_path):
    frequency, gain = gain_curve(write(tmp_path / "gain.txt", " frequency gain\n 1e6 15.6\n 1e9 12.6\n"))
    assert frequency == [1e6, 1e9]
    assert gain == [15.6, 12.6]


@pytest.mark.parametrize("text", [
    " frequency gain\n 0 15.6\n 1e9 12.6\n",
    " frequency gain extra\n 1e6 15.6 0\n 1e9 12.6 0\n",
    " gain frequency\n 15.6 1e6\n 12.6 1e9\n",
])
def test_gain_curve_refuses_garbled_tables(tmp_path, text):
    with pytest.raises(MeasureError):
        gain_curve(write(tmp_path / "gain.txt", text))


def test_gain_curve_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        gain_curve(tmp_path / "absent.txt")


def test_run_file_finds_the_one_file(tmp_path):
    folder = tmp_path / "spec" / "trace" / "tt"
    folder.mkdir(parents=True)
    path = write(folder / "trace.txt", "")
    assert run_file(tmp_path, "trace.txt") == path


def test_run_file_refuses_none_or_two(tmp_path):
    with pytest.raises(MeasureError):
        run_file(tmp_path, "trace.txt")
    for corner in ("tt", "ff_hot"):
        (tmp_path / corner).mkdir()
        write(tmp_path / corner / "trace.txt", "")
    with pytest.raises(MeasureError):
        run_file(tmp_path, "trace.txt")


@pytest.mark.parametrize("text, temperature", [
    ("* run at ss_cold\n.option seed=1\n.temp -40\n.param vdd=1.62\n", -40),
    ("* run at ff_hot\n.TEMP 105\n", 105),
])
def test_run_temperature_of_the_deck(tmp_path, text, temperature):
    assert run_temperature(write(tmp_path / "run.sp", text)) == temperature


@pytest.mark.parametrize("text", ["* run\n", ".temp 27\n.temp 105\n", ".temp hot\n", ".temp\n"])
def test_run_temperature_refuses_other_decks(tmp_path, text):
    with pytest.raises(MeasureError):
        run_temperature(write(tmp_path / "run.sp", text))


def test_run_temperature_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_temperature(tmp_path / "run.sp")


DRIFT_HEADER = " temp-sweep v(vdd) v(xip.vrep)\n"


def test_drift_curve_is_the_error_from_two_thirds(tmp_path):
    text = DRIFT_HEADER + " -40 1.8 1.2300\n 27 1.8 1.2010\n 105 1.5 0.9800\n"
    temperatures, errors = drift_curve(write(tmp_path / "drift_sweep.txt", text))
    assert temperatures == [-40, 27, 105]
    assert errors == pytest.approx([30, 1, -20])


@pytest.mark.parametrize("text", [
    " temp-sweep v(xip.vrep) v(vdd)\n -40 1.23 1.8\n 27 1.2 1.8\n",
    " temp-sweep v(vdd)\n -40 1.8\n 27 1.8\n",
    DRIFT_HEADER + " 27 1.8 1.2\n",
    DRIFT_HEADER + " 27 1.8 1.2\n 27 1.8 1.2\n",
    DRIFT_HEADER + " -40 0 1.2\n 27 1.8 1.2\n",
])
def test_garbled_drift_sweep_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        drift_curve(write(tmp_path / "drift_sweep.txt", text))


def test_drift_sweep_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        drift_curve(tmp_path / "drift_sweep.txt")


def test_deviations_keep_their_sign_and_match_the_spread():
    currents = [100e-6] * 7 + [108e-6]
    deviations = deviations_pct(currents)
    assert deviations[-1] == pytest.approx(7 / 101 * 100)
    assert deviations[0] == pytest.approx(-1 / 101 * 100)
    assert max(abs(value) for value in deviations) == pytest.approx(spread_pct(currents))
    assert deviations_pct(list(reversed(currents)))[0] == pytest.approx(7 / 101 * 100)


def test_deviations_of_nothing_fail():
    with pytest.raises(MeasureError):
        deviations_pct([])


def currents_file(folder, currents):
    folder.mkdir(parents=True)
    names = " ".join(f"i(vmeter{index})" for index in range(len(currents)))
    values = " ".join(f"{current:g}" for current in currents)
    return write(folder / "calibrated_currents.txt", f" v-sweep {names}\n 0 {values}\n")


def test_sample_currents_by_sample_folder(tmp_path):
    currents_file(tmp_path / "s2", [-101e-6] + [-100e-6] * 7)
    currents_file(tmp_path / "s1", [-99e-6] * 8)
    samples = sample_currents(tmp_path)
    assert list(samples) == ["s1", "s2"]
    assert samples["s2"][0] == pytest.approx(101e-6)


@pytest.mark.parametrize("currents", [[100e-6] * 7, [100e-6] * 7 + [0.0]])
def test_sample_currents_refuse_wrong_outputs(tmp_path, currents):
    currents_file(tmp_path / "s1", currents)
    with pytest.raises(MeasureError):
        sample_currents(tmp_path)


def test_sample_currents_missing_fail(tmp_path):
    with pytest.raises(MeasureError):
        sample_currents(tmp_path)


def test_model_errors_of_the_case_file():
    codes, errors = model_errors(CASES / "model_calibrations.csv")
    assert len(codes) == 10
    assert codes[3] == 18
    assert errors[3] == -47.5
    assert inside_pct(errors, 45) == pytest.approx(80)
    assert inside_pct(list(reversed(errors)), 45) == pytest.approx(80)
    assert inside_pct(errors, 10) == pytest.approx(40)


@pytest.mark.parametrize("text", [
    "",
    "calibration,code,error_mv\n",
    "calibration,error_mv,code\n0,1.5,26\n",
    "calibration,code,error_mv\n0,26\n",
    "calibration,code,error_mv\n0,26,garbage\n",
    "calibration,code,error_mv\n0,26,nan\n",
    "calibration,code,error_mv\n0,64,1.5\n",
    "calibration,code,error_mv\n0,26,1.5\n0,27,2.5\n",
])
def test_garbled_model_file_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        model_errors(write(tmp_path / "calibrations.csv", text))


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_errors(tmp_path / "absent.csv")


SWEEP_HEADER = "temperature_c,code,error_mv\n"


def test_sweep_trace_reads_temperature_code_and_error(tmp_path):
    text = SWEEP_HEADER + "27.000,26,-0.5000\n31.000,25,4.2500\n-40.000,36,-12.0000\n"
    temperatures, codes, errors = sweep_trace(write(tmp_path / "track_trace.csv", text))
    assert temperatures == [27, 31, -40]
    assert codes == [26, 25, 36]
    assert errors == [-0.5, 4.25, -12]


@pytest.mark.parametrize("text", [
    "",
    SWEEP_HEADER,
    SWEEP_HEADER + "27,26,-0.5\n",
    "temperature_c,error_mv,code\n27,-0.5,26\n28,-1.5,26\n",
    SWEEP_HEADER + "27,26,-0.5\n28,26\n",
    SWEEP_HEADER + "27,26,-0.5\n28,26.5,-1.5\n",
    SWEEP_HEADER + "27,26,-0.5\n28,64,-1.5\n",
    SWEEP_HEADER + "27,26,-0.5\n28,26,nan\n",
    SWEEP_HEADER + "27,26,-0.5\nhot,26,-1.5\n",
])
def test_garbled_sweep_trace_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        sweep_trace(write(tmp_path / "track_trace.csv", text))


def test_missing_sweep_trace_fails(tmp_path):
    with pytest.raises(MeasureError):
        sweep_trace(tmp_path / "held_trace.csv")


RAMP_HEADER = " time v(vdd) v(xip.vrep) v(ready) v(restart) v(probe_up) v(probe_down)" + "".join(
    f" v(code{bit})" for bit in range(6))


def ramp_file(path, ready=0.5e-6, restart=1.8e-6, stop=2e-6):
    """One row every 5 ns: code 26 stepping to 27 on the clock edge at 1.205 us, the replica 5 mV above
    2/3 vdd and 11 mV more while a probe is on."""
    rows = [RAMP_HEADER]
    for index in range(int(round(stop / 5e-9)) + 1):
        moment = index * 5e-9
        supply = 1.8 - 0.01 * moment / stop
        probe_up = 1.0e-6 <= moment < 1.15e-6
        probe_down = 1.5e-6 <= moment < 1.65e-6
        error = 5e-3 + (11e-3 if probe_up or probe_down else 0)
        code = 27 if moment >= 1.205e-6 else 26
        levels = [moment >= ready, restart <= moment < restart + 200e-9, probe_up, probe_down]
        levels += [(code >> bit) & 1 for bit in range(6)]
        values = [moment, supply, supply * 2 / 3 + error] + [1.8 if level else 0.0 for level in levels]
        rows.append(" " + " ".join(f"{value:.9g}" for value in values))
    return write(path, "\n".join(rows) + "\n")


def test_ramp_trace_reads_supply_code_and_error(tmp_path):
    trace = ramp_trace(ramp_file(tmp_path / "track_ramp.txt"))
    assert trace["time_us"][-1] == pytest.approx(2)
    assert trace["supply"][0] == pytest.approx(1.8)
    assert trace["error_mv"][0] == pytest.approx(5)
    assert trace["code_us"][0] == pytest.approx(0.03)
    assert len(trace["code"]) == 39
    assert trace["code"][23] == 26
    assert trace["code"][24] == 27
    assert trace["ready_us"] == pytest.approx([0.4975])
    assert trace["restart_us"] == pytest.approx([1.7975])
    assert trace["probe_us"] == pytest.approx([0.9975, 1.4975])
    # the window's last 2.5 ns ride the interpolated step to the probe's 16 mV
    assert trace["probe_error_mv"] == pytest.approx([5.275, 5.275])


def test_ramp_trace_without_ready_fails(tmp_path):
    with pytest.raises(MeasureError):
        ramp_trace(ramp_file(tmp_path / "track_ramp.txt", ready=3e-6))


def test_ramp_trace_with_other_columns_fails(tmp_path):
    with pytest.raises(MeasureError):
        ramp_trace(write(tmp_path / "track_ramp.txt", " time v(vdd) v(xip.vrep)\n 0 1.8 1.2\n 1e-9 1.8 1.2\n"))


def test_ramp_trace_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        ramp_trace(tmp_path / "track_ramp.txt")


def line(temperatures, slope, offset, start):
    return [offset + slope * (temperature - start) for temperature in temperatures]


def test_window_edges_of_a_falling_error():
    temperatures = list(range(0, 101, 10))
    assert window_edges(temperatures, line(temperatures, -2, 10, 50), 50) == pytest.approx((40, 70))
    assert window_edges(temperatures, line(temperatures, 2, 10, 50), 50) == pytest.approx((30, 60))


def test_window_held_to_the_end_of_the_sweep():
    temperatures = list(range(0, 101, 10))
    assert window_edges(temperatures, [5.0] * 11, 50) == (None, None)
    lower, upper = window_edges(temperatures, line(temperatures, -1, 0, 0), 0)
    assert lower is None
    assert upper == pytest.approx(30)


@pytest.mark.parametrize("temperatures, errors, start", [
    ([0, 10, 20], [0, 40, 0], 10),
    ([0, 10, 20], [0, 0], 10),
    ([0, 20, 10], [0, 0, 0], 10),
    ([0, 10, 20], [0, float("nan"), 0], 10),
    ([0, 10, 20], [0, 0, 0], 30),
])
def test_window_edges_refuse_bad_sweeps(temperatures, errors, start):
    with pytest.raises(MeasureError):
        window_edges(temperatures, errors, start)


def test_slope_about_the_start_and_at_the_sweep_end():
    temperatures = list(range(-40, 106, 1))
    errors = line(temperatures, -1.7, 1, 27)
    assert slope_mv_per_k(temperatures, errors, 27) == pytest.approx(-1.7)
    assert slope_mv_per_k(temperatures, errors, -40) == pytest.approx(-1.7)
    bent = [min(0, -2 * (temperature - 27)) for temperature in temperatures]
    assert slope_mv_per_k(temperatures, bent, 27) == pytest.approx(-1)


def test_drift_post_prints_the_room_each_way(tmp_path, monkeypatch, capsys):
    rows = "".join(f" {temperature} 1.8 {1.2 + 0.001 * (1 - 2 * (temperature - 27))}\n" for temperature in range(-40, 106, 5))
    write(tmp_path / "drift_sweep.txt", DRIFT_HEADER + rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    drift_main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["drift_mv_per_k"]) == pytest.approx(-2)
    assert float(figures["temp_down_k"]) == pytest.approx(14.5)
    assert float(figures["temp_up_k"]) == pytest.approx(15.5)
    assert figures["temp_down_held"] == figures["temp_up_held"] == "0"


def test_drift_post_without_its_temperature_fails(tmp_path, monkeypatch):
    write(tmp_path / "drift_sweep.txt", DRIFT_HEADER + " -40 1.8 1.2\n 105 1.8 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError):
        drift_main()
