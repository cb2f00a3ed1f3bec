#!/usr/bin/env python3
import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "channels"))

import make_channels  # noqa: E402
import spice  # noqa: E402

AC_POINTS = 4001          # 0 to 100 GHz in 25 MHz steps, so 8 GHz is a grid point
AC_STOP_HZ = 100e9
STEP_S = 0.5e-12
LOSS_TOLERANCE_DB = 0.3
CASES = ROOT / "tests" / "cases"

results = []


def record(name, passed, detail):
    results.append(passed)
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}", flush=True)


def guarded(name, check):
    try:
        record(name, *check())
    except (spice.OutputError, subprocess.SubprocessError, OSError, ValueError, KeyError) as error:
        record(name, False, f"could not run: {error}")


# SIMULATIONS

def simulate_ac(workdir, channel):
    outfile = f"{channel}_ac.txt"
    (workdir / outfile).unlink(missing_ok=True)
    spice.run(spice.ac_deck(channel, AC_POINTS, AC_STOP_HZ, outfile), workdir, f"{channel}_ac")
    return workdir / outfile


def simulate_pulse(workdir, channel, stop_s):
    outfile = f"{channel}_pulse.txt"
    (workdir / outfile).unlink(missing_ok=True)
    spice.run(spice.pulse_deck(channel, stop_s, outfile), workdir, f"{channel}_pulse")
    return workdir / outfile


def read_ac(path):
    return spice.ac_response(spice.read_table(path, ["v(outp)"] * 2 + ["v(outn)"] * 2, min_rows=AC_POINTS))


def pulse_against_gain(pulse_path, freq, gain):
    time, wave = spice.differential_wave(spice.read_table(pulse_path, ["v(outp)", "v(outn)"], min_rows=100))
    grid, reference = spice.pulse_from_gain(freq, gain, STEP_S)
    keep = grid <= time[-1]
    measured = np.interp(grid[keep], time, wave)
    return grid[keep], measured, reference[keep]


def pulse_against_ac(pulse_path, ac_path):
    freq, gain = read_ac(ac_path)
    return pulse_against_gain(pulse_path, freq, gain)


# CASES

def check_netlists_current():
    stale = []
    for name, channel in make_channels.build(make_channels.load_parameters()).items():
        text = make_channels.channel_netlist(name, channel["spec"], channel["line"], channel["length_mm"])
        if (ROOT / "channels" / f"{name}.sp").read_text() != text:
            stale.append(f"{name}.sp")
    if (ROOT / "channels" / "farend.sp").read_text() != make_channels.farend_netlist():
        stale.append("farend.sp")
    if stale:
        return False, f"{', '.join(stale)} differ from channels/make_channels.py output, regenerate them"
    return True, "short.sp, long.sp and farend.sp match the generator"


def check_sdd21(ac_path, target_db):
    freq, gain = read_ac(ac_path)
    loss = -spice.sdd21_db(freq, gain, 8e9)
    return abs(loss - target_db) <= LOSS_TOLERANCE_DB, (
        f"SDD21 loss {loss:.3f} dB at 8 GHz, target {target_db:g} +- {LOSS_TOLERANCE_DB:g} dB")


def check_ac_model(ac_path, name):
    channel = make_channels.build(make_channels.load_parameters())[name]
    freq, gain = read_ac(ac_path)
    band = freq <= 40e9
    abcd = make_channels.channel_abcd(channel["spec"], channel["line"], freq[band], channel["length_mm"])
    model = make_channels.sdd21(abcd) / 2
    error = np.max(np.abs(gain[band] - model)) / np.max(np.abs(model))
    return error < 1e-3, f"ngspice AC against the generator's odd-mode model: worst {error:.1e} of peak gain to 40 GHz"


def check_pulse(pulse_path, ac_path):
    return spice.compare_pulses(*pulse_against_ac(pulse_path, ac_path))


def check_pulse_rejects(pulse_path, ac_path, factor):
    time, measured, reference = pulse_against_ac(pulse_path, ac_path)
    passed, detail = spice.compare_pulses(time, factor * measured, reference)
    return not passed, f"transient scaled by {factor:g} is {'accepted' if passed else 'rejected'}: {detail}"


def check_pulse_against_line(ac_path, name):
    """Ladder against the continuous line with the same branches, both through a 20 to 40 GHz raised-cosine taper."""
    channel = make_channels.build(make_channels.load_parameters())[name]
    freq, ladder = read_ac(ac_path)
    abcd = make_channels.distributed_abcd_channel(channel["spec"], freq[1:], channel["length_mm"], channel["line"])
    line = np.concatenate([[0], make_channels.sdd21(abcd) / 2])
    line[0] = line[1].real
    taper = np.clip((40e9 - freq) / 20e9, 0, 1)
    taper = 0.5 - 0.5 * np.cos(np.pi * taper)
    time, measured = spice.pulse_from_gain(freq, ladder * taper, STEP_S)
    _, reference = spice.pulse_from_gain(freq, line * taper, STEP_S)
    keep = time <= 5e-9
    return spice.compare_pulses(time[keep], measured[keep], reference[keep], spice.LINE_TOLERANCE)


def check_bad_input(pulse_path, ac_path, what):
    try:
        passed, detail = spice.compare_pulses(*pulse_against_ac(pulse_path, ac_path))
    except spice.OutputError as error:
        return True, f"{what} rejected: {error}"
    return False, f"{what} gave a result ({'pass' if passed else 'fail'}: {detail})"


def dc_components(netlist, subckt):
    """Nodes of a subckt grouped by DC paths through R, L and V elements."""
    body = re.search(rf"^\.subckt {subckt} (.*?)^\.ends", netlist, re.M | re.S | re.I)
    if body is None:
        raise ValueError(f"no subckt {subckt}")
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    for line in body.group(1).splitlines()[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        find(fields[1])
        find(fields[2])
        if fields[0][0].lower() in "rlveh":
            parent[find(fields[1])] = find(fields[2])
    return find


def check_farend_structure():
    text = (ROOT / "channels" / "farend.sp").read_text()
    find = dc_components(text, "farend")
    if find("centre") == find("0"):
        return False, "the centre node has a DC path to ground"
    return True, "no R, L or V path from the centre node to ground in farend"


def check_farend_floats(workdir, channel):
    outfile = f"{channel}_farend_op.txt"
    (workdir / outfile).unlink(missing_ok=True)
    deck = "\n".join([
        f"far-end common mode with 20 mA through channel_{channel}",
        f".include {ROOT / 'channels' / (channel + '.sp')}",
        f".include {ROOT / 'channels' / 'farend.sp'}",
        "vsupply supply 0 2.5",
        "rloadp supply inp 50",
        "rloadn supply inn 50",
        "idrive inp 0 20m",
        f"xchannel inp inn outp outn channel_{channel}",
        "xfar outp outn farend",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata {outfile} v(xfar.centre) v(outp) v(outn)",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, workdir, f"{channel}_farend_op")
    table = spice.read_table(workdir / outfile, ["v(xfar.centre)", "v(outp)", "v(outn)"])
    centre, outp, outn = table[0, 1:]
    expected = 2.5 - 25 * 20e-3
    passed = abs(centre - expected) < 5e-3 and abs(centre - (outp + outn) / 2) < 1e-3
    return passed, (f"centre {centre:.4f} V, line common mode {(outp + outn) / 2:.4f} V, "
                    f"expected {expected:.3f} V from 50 ohm loads to 2.5 V")


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Check the channel and far-end models with ngspice.")
    parser.add_argument("--workdir", type=pathlib.Path, default=ROOT / "build" / "tests" / "channels")
    args = parser.parse_args()
    workdir = args.workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    guarded("netlists_current", check_netlists_current)
    guarded("farend_no_dc_path", check_farend_structure)

    stops = {"short": 3e-9, "long": 5e-9}
    for name, stop in stops.items():
        target = make_channels.load_parameters()["channel"][name]["loss_db_at_8ghz"]
        guarded(f"ac_run_{name}", lambda: (True, f"wrote {simulate_ac(workdir, name).name}"))
        ac_path = workdir / f"{name}_ac.txt"
        guarded(f"sdd21_{name}", lambda: check_sdd21(ac_path, target))
        guarded(f"ac_model_{name}", lambda: check_ac_model(ac_path, name))
        guarded(f"pulse_run_{name}", lambda: (True, f"wrote {simulate_pulse(workdir, name, stop).name}"))
        pulse_path = workdir / f"{name}_pulse.txt"
        guarded(f"pulse_fft_{name}", lambda: check_pulse(pulse_path, ac_path))
        guarded(f"pulse_line_{name}", lambda: check_pulse_against_line(ac_path, name))
        guarded(f"farend_floats_{name}", lambda: check_farend_floats(workdir, name))

    short_ac, short_pulse = workdir / "short_ac.txt", workdir / "short_pulse.txt"
    guarded("pulse_rejects_double", lambda: check_pulse_rejects(short_pulse, short_ac, 2.0))
    guarded("pulse_rejects_inverted", lambda: check_pulse_rejects(short_pulse, short_ac, -1.0))
    guarded("pulse_rejects_missing_ac", lambda: check_bad_input(short_pulse, workdir / "absent_ac.txt", "missing AC file"))
    guarded("pulse_rejects_missing_tran", lambda: check_bad_input(workdir / "absent_pulse.txt", short_ac, "missing transient file"))
    guarded("pulse_rejects_garbled_ac", lambda: check_bad_input(short_pulse, CASES / "chan-garbled-ac.txt", "garbled AC file"))
    guarded("pulse_rejects_truncated_tran", lambda: check_bad_input(CASES / "chan-truncated-pulse.txt", short_ac, "truncated transient file"))

    failed = results.count(False)
    print(f"{len(results) - failed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
