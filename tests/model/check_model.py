#!/usr/bin/env python3
import argparse
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "channels"))

import make_channels  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
AC_STOP_INDEX = 655        # 40 GHz on the table's own grid
TABLE_TOLERANCE = 1e-3     # of the largest value, impedance and gain
PULSE_STEP_S = 1e-12

results = []


def record(name, passed, detail):
    results.append(passed)
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}", flush=True)


def guarded(name, check):
    try:
        record(name, *check())
    except (spice.OutputError, subprocess.SubprocessError, OSError, ValueError, KeyError, IndexError) as error:
        record(name, False, f"could not run: {error}")


# TABLES

def read_response(path):
    """Frequency, input impedance and gain from a response table, with the checks the model makes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.OutputError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split("\t") != ["frequency_hz", "zin_re", "zin_im", "h_re", "h_im"]:
        raise spice.OutputError(f"{path} has no frequency_hz zin_re zin_im h_re h_im header")
    try:
        table = np.array([[float(field) for field in line.split("\t")] for line in lines[1:]])
    except ValueError:
        raise spice.OutputError(f"{path} holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[1] != 5 or len(table) < 100:
        raise spice.OutputError(f"{path} is not a table of 5 columns and at least 100 rows")
    step = table[1, 0] - table[0, 0]
    if table[0, 0] != 0 or not np.allclose(np.diff(table[:, 0]), step, rtol=1e-9):
        raise spice.OutputError(f"{path} does not start at 0 Hz with a uniform step")
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def check_tables_current():
    stale = []
    for name, channel in make_channels.build(make_channels.load_parameters()).items():
        text = make_channels.response_table(name, channel["spec"], channel["line"], channel["length_mm"])
        if (ROOT / "channels" / f"{name}_response.tsv").read_text() != text:
            stale.append(f"{name}_response.tsv")
    if stale:
        return False, f"{', '.join(stale)} differ from channels/make_channels.py output, regenerate them"
    return True, "short_response.tsv and long_response.tsv match the generator"


# NGSPICE WITH THE FAR END

def farend_ac_deck(channel, stop_hz, outfile):
    return "\n".join([
        f"AC sweep of channel_{channel} into the far end",
        f".include {ROOT / 'channels' / (channel + '.sp')}",
        f".include {ROOT / 'channels' / 'farend.sp'}",
        "vsp sp 0 dc 0 ac 0.5",
        "vsn sn 0 dc 0 ac 0.5 180",
        "rsp sp inp 50",
        "rsn sn inn 50",
        f"xchannel inp inn outp outn channel_{channel}",
        "xfar outp outn farend",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(inp) v(outp) v(outn)",
        f"ac lin {AC_STOP_INDEX + 1} 0 {stop_hz!r}",
        f"wrdata {outfile} v(inp) v(outp) v(outn)",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(workdir, channel, step_hz):
    outfile = f"{channel}_farend_ac.txt"
    (workdir / outfile).unlink(missing_ok=True)
    spice.run(farend_ac_deck(channel, AC_STOP_INDEX * step_hz, outfile), workdir, f"{channel}_farend_ac")
    names = ["v(inp)"] * 2 + ["v(outp)"] * 2 + ["v(outn)"] * 2
    table = spice.read_table(workdir / outfile, names, min_rows=AC_STOP_INDEX + 1)
    near = table[:, 1] + 1j * table[:, 2]
    far = (table[:, 3] + 1j * table[:, 4]) - (table[:, 5] + 1j * table[:, 6])
    current = (0.5 - near) / 50
    return table[:, 0], near / current, far / (2 * near)


def check_against_ngspice(table_path, simulated, scale=1.0):
    freq, zin, gain = read_response(table_path)
    sim_freq, sim_zin, sim_gain = simulated
    count = len(sim_freq)
    if not np.allclose(freq[:count], sim_freq, rtol=1e-6, atol=1.0):
        return False, "the table's grid differs from the sweep"
    zin, gain = zin[:count] * scale, gain[:count] * scale
    zin_error = np.max(np.abs(zin[1:] - sim_zin[1:])) / np.max(np.abs(sim_zin))
    gain_error = np.max(np.abs(gain - sim_gain)) / np.max(np.abs(sim_gain))
    passed = zin_error < TABLE_TOLERANCE and gain_error < TABLE_TOLERANCE
    return passed, (f"to 40 GHz: input impedance worst {zin_error:.1e}, gain worst {gain_error:.1e} "
                    f"of the largest value (limit {TABLE_TOLERANCE:g})")


def source_gain(freq, zin, gain):
    """Far end over the open-circuit voltage of a 50 ohm per side source, the pulse benches' drive."""
    return zin / (50 + zin) * gain


def check_pulse(table_path, simulated, scale=1.0):
    freq, zin, gain = read_response(table_path)
    sim_freq, sim_zin, sim_gain = simulated
    count = len(sim_freq)
    table_gain = scale * source_gain(freq[:count], zin[:count], gain[:count])
    sim_source_gain = source_gain(sim_freq, sim_zin, sim_gain)
    time, reference = spice.pulse_from_gain(sim_freq, sim_source_gain, PULSE_STEP_S)
    _, measured = spice.pulse_from_gain(freq[:count], table_gain, PULSE_STEP_S)
    keep = time <= 5e-9
    return spice.compare_pulses(time[keep], measured[keep], reference[keep])


def check_transient(workdir, name):
    """The table's gain without the far-end pad against the channel tests' own transient pulse."""
    channel = make_channels.build(make_channels.load_parameters())[name]
    freq = make_channels.response_grid()
    zin, gain = make_channels.channel_response(channel["spec"], channel["line"], channel["length_mm"], freq, pad_f=0)
    outfile = f"{name}_pulse.txt"
    (workdir / outfile).unlink(missing_ok=True)
    spice.run(spice.pulse_deck(name, 3e-9, outfile), workdir, f"{name}_pulse")
    time, wave = spice.differential_wave(spice.read_table(workdir / outfile, ["v(outp)", "v(outn)"], min_rows=100))
    grid, reference = spice.pulse_from_gain(freq, source_gain(freq, zin, gain), 0.5e-12)
    keep = grid <= time[-1]
    return spice.compare_pulses(grid[keep], np.interp(grid[keep], time, wave), reference[keep])


def expect_rejection(check):
    try:
        passed, detail = check()
    except spice.OutputError as error:
        return True, f"rejected: {error}"
    return not passed, f"{'accepted' if passed else 'rejected'}: {detail}"


# MODEL RUNS

MODEL = ROOT / "build" / "bin" / "model"
SYNTHETIC = CASES / "model-synthetic.char"


def run_model(*arguments, expect_failure=False):
    if not MODEL.is_file():
        raise spice.OutputError(f"{MODEL} is missing, run make first")
    result = subprocess.run([str(MODEL), *map(str, arguments)], capture_output=True, text=True, timeout=600)
    if expect_failure:
        return result
    if result.returncode != 0:
        raise spice.OutputError(f"model exited with {result.returncode}: {result.stderr.strip()}")
    return read_figures(result.stdout)


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise spice.OutputError(f"unparsed line: {line}")
        figures[name] = float(value)
    return figures


def expect(figures, wanted):
    wrong = [f"{name} {figures.get(name)} not {value}" for name, value in wanted.items() if figures.get(name) != value]
    return not wrong, "; ".join(wrong) if wrong else ", ".join(f"{name} {value:g}" for name, value in wanted.items())


def check_calibrate(path, comparator, wanted):
    return expect(run_model("calibrate", "--rcal", path, "--comparator", comparator), wanted)


# 512 calibration clocks, then 17 trials of 64 settling clocks, 1024 counting clocks, a report
# 5 clocks after them and one clock that scores it
NOMINAL_CLOCKS = 512 + 17 * (64 + 1024 + 5 + 1)


def check_training(workdir):
    report = workdir / "report_long.txt"
    figures = run_model("train", "--char", SYNTHETIC, "--channel", "long", "--bits", 0, "--report", report)
    passed, detail = expect(figures, {"train_word_clocks": NOMINAL_CLOCKS, "trim": 33, "calibration_fault": 0,
                                      "training_fault": 0, "short_mode": 0})
    state = read_figures(report.read_text())
    scores = [state[f"score_{trial}"] for trial in range(17)]
    eyes = [state[f"eye_mv_{trial}"] for trial in range(17)]
    chosen = int(state["preset"])
    top = max(scores[1:])
    passed = passed and scores[chosen + 1] == top and scores[0] < 5 and top > 0
    return passed, f"{detail}; preset {chosen} scored {scores[chosen + 1]:g} of a best {top:g}, eyes {min(eyes):.1f} to {max(eyes):.1f} mV"


def check_eye_matches_training():
    trained = run_model("train", "--char", SYNTHETIC, "--channel", "long", "--bits", 0)
    fixed = run_model("eye", "--char", SYNTHETIC, "--channel", "long", "--pre", int(trained["pre_code"]),
                      "--main", int(trained["main_code"]), "--post", int(trained["post_code"]))
    passed = abs(fixed["eye_mv"] - trained["eye_mv"]) < 0.01 and abs(fixed["eye_ui"] - trained["eye_ui"]) < 1e-4
    return passed, (f"eye at the trained codes {fixed['eye_mv']:.2f} mV, {fixed['eye_ui']:.4f} UI against "
                    f"{trained['eye_mv']:.2f} mV, {trained['eye_ui']:.4f} UI from training")


# The second set of model-pulse-sets.char holds the synthetic pulses with main halved per mA at
# main 32. The synthetic DACs are linear, so at that set's codes the model must see the synthetic
# file at main 16, and at set 0's codes the synthetic file itself.
def check_pulse_sets():
    sets = CASES / "model-pulse-sets.char"
    eye = lambda char, pre, main, post: run_model("eye", "--char", char, "--channel", "long", "--pre", pre,
                                                  "--main", main, "--post", post)["eye_mv"]
    first, first_reference = eye(sets, 21, 46, 42), eye(SYNTHETIC, 21, 46, 42)
    second, second_reference = eye(sets, 63, 32, 63), eye(SYNTHETIC, 63, 16, 63)
    unscaled = eye(SYNTHETIC, 63, 32, 63)
    passed = abs(first - first_reference) < 0.01 and abs(second - second_reference) < 0.01 and abs(second - unscaled) > 1
    return passed, (f"set 0 codes {first:.2f} mV against {first_reference:.2f}, set 1 codes {second:.2f} mV against "
                    f"{second_reference:.2f} at main 16 and {unscaled:.2f} unscaled")


def check_silent():
    figures = run_model("train", "--char", SYNTHETIC, "--channel", "long", "--bits", 0, "--far-end", "silent")
    return expect(figures, {"train_word_clocks": 512 + 17 * (64 + 1024 + 128 + 1), "training_fault": 1, "preset": 6,
                            "pre_code": 21, "main_code": 46, "post_code": 42})


def check_short_gain():
    plain = run_model("train", "--char", SYNTHETIC, "--channel", "short", "--bits", 0)
    scaled = run_model("train", "--char", SYNTHETIC, "--channel", "short", "--bits", 0, "--gain", 0.45)
    passed = plain["short_mode"] == 1 and plain["taps_pd"] == 1 and scaled["short_mode"] == 0
    return passed, (f"short mode {plain['short_mode']:g} at a {plain['eye_mv']:.1f} mV eye, "
                    f"{scaled['short_mode']:g} with the far end scaled by 0.45")


def check_counts_errors():
    clean = run_model("train", "--char", SYNTHETIC, "--channel", "short", "--bits", 131072)
    closed = run_model("train", "--char", SYNTHETIC, "--channel", "short", "--bits", 131072, "--gain", 0.005)
    # the counted rate of the closed eye must agree with the statistical estimate of the same pattern
    ratio = closed["errors"] / closed["bits"] / 10 ** closed["ber_log10"]
    passed = (clean["errors"] == 0 and clean["bits"] >= 131072 and closed["errors"] > 1000
              and closed["bits"] >= 131072 and abs(ratio - 1) < 0.15 and clean["ber_log10"] < -12)
    return passed, (f"{clean['errors']:g} errors in {clean['bits']:g} bits on a {clean['eye_mv']:.1f} mV eye, "
                    f"{closed['errors']:g} in {closed['bits']:g} on {closed['eye_mv']:.2f} mV with 1 mV noise, "
                    f"log10 rates {clean['ber_log10']:.1f} and {closed['ber_log10']:.2f}, counted over estimated {ratio:.3f}")


# The lane's data run: zeros, then PRBS-7. Its first one after the zeros closes the eye below the
# periodic one, by less than half.
def check_sequence(workdir):
    prbs = [1] * 7
    while len(prbs) < 7 + 3 * 127:
        prbs.append(prbs[-7] ^ prbs[-6])
    lane_run = workdir / "sequence_lane.txt"
    lane_run.write_text("# zeros then PRBS-7\n" + "".join(map(str, [0] * 60 + prbs[7:])) + "\n")
    figures = run_model("eye", "--char", SYNTHETIC, "--channel", "long", "--pre", 21, "--main", 46, "--post", 42,
                        "--sequence", lane_run, "--count", 300)
    passed = (figures["sequence_bits"] == 300 and figures["sequence_eye_mv"] < figures["eye_mv"] - 1
              and figures["sequence_eye_mv"] > figures["eye_mv"] / 2)
    return passed, f"periodic {figures['eye_mv']:.2f} mV, after zeros {figures['sequence_eye_mv']:.2f} mV"


def check_rejects(*arguments):
    result = run_model(*arguments, expect_failure=True)
    return result.returncode != 0, f"exit {result.returncode}: {result.stderr.strip()}"


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Check the model's channel response tables with ngspice.")
    parser.add_argument("--workdir", type=pathlib.Path, default=ROOT / "build" / "tests" / "model")
    args = parser.parse_args()
    workdir = args.workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    guarded("model_tables_current", check_tables_current)
    step = make_channels.RESPONSE_STEP_HZ
    sweeps = {}
    for name in ("short", "long"):
        path = ROOT / "channels" / f"{name}_response.tsv"
        guarded(f"model_sweep_{name}", lambda: (sweeps.setdefault(name, simulate(workdir, name, step)) is not None,
                                                 "ngspice AC with the far end attached"))
        guarded(f"model_table_{name}", lambda: check_against_ngspice(path, sweeps[name]))
        guarded(f"model_table_pulse_{name}", lambda: check_pulse(path, sweeps[name]))
    guarded("model_table_transient_short", lambda: check_transient(workdir, "short"))

    short = ROOT / "channels" / "short_response.tsv"
    guarded("model_table_rejects_double", lambda: expect_rejection(lambda: check_against_ngspice(short, sweeps["short"], 2.0)))
    guarded("model_pulse_rejects_double", lambda: expect_rejection(lambda: check_pulse(short, sweeps["short"], 2.0)))
    guarded("model_pulse_rejects_inverted", lambda: expect_rejection(lambda: check_pulse(short, sweeps["short"], -1.0)))
    guarded("model_table_rejects_swapped", lambda: expect_rejection(
        lambda: check_against_ngspice(ROOT / "channels" / "long_response.tsv", sweeps["short"])))
    guarded("model_table_rejects_garbled", lambda: expect_rejection(
        lambda: check_against_ngspice(CASES / "model-response-garbled.tsv", sweeps["short"])))
    guarded("model_table_rejects_missing", lambda: expect_rejection(
        lambda: check_against_ngspice(workdir / "absent_response.tsv", sweeps["short"])))

    guarded("model_calibrate_synthetic", lambda: check_calibrate(SYNTHETIC, "normal", {
        "trim": 33, "calibration_fault": 0, "calibration_clocks": 512}))
    guarded("model_calibrate_rcal_alone", lambda: check_calibrate(CASES / "model-rcal-only.txt", "normal", {
        "trim": 40, "calibration_fault": 0}))
    guarded("model_calibrate_inverted", lambda: check_calibrate(SYNTHETIC, "inverted", {
        "trim": 32, "calibration_fault": 1}))
    guarded("model_train_long", lambda: check_training(workdir))
    guarded("model_eye_matches_training", check_eye_matches_training)
    guarded("model_pulse_sets", check_pulse_sets)
    guarded("model_train_silent", check_silent)
    guarded("model_train_short_gain", check_short_gain)
    guarded("model_check_counts", check_counts_errors)
    guarded("model_rejects_garbled_char", lambda: check_rejects(
        "train", "--char", CASES / "model-garbled.char", "--channel", "long", "--bits", 0))
    guarded("model_rejects_unknown_case", lambda: check_rejects(
        "train", "--char", SYNTHETIC, "--channel", "long", "--far-end", "sleepy"))
    guarded("model_rejects_missing_rcal", lambda: check_rejects("calibrate", "--rcal", CASES / "model-absent.txt"))

    guarded("model_eye_sequence", lambda: check_sequence(workdir))
    fixed = ("eye", "--char", SYNTHETIC, "--channel", "long", "--pre", 21, "--main", 46, "--post", 42)
    guarded("model_sequence_rejects_missing", lambda: check_rejects(
        *fixed, "--sequence", CASES / "model-absent.txt", "--count", 10))
    guarded("model_sequence_rejects_garbled", lambda: check_rejects(
        *fixed, "--sequence", CASES / "model-garbled.char", "--count", 10))
    guarded("model_sequence_needs_count", lambda: check_rejects(*fixed, "--sequence", workdir / "sequence_lane.txt"))
    guarded("model_sequence_rejects_long_count", lambda: check_rejects(
        *fixed, "--sequence", workdir / "sequence_lane.txt", "--count", 441))

    failed = results.count(False)
    print(f"{len(results) - failed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
