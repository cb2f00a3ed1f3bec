import math
import pathlib
import subprocess

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
PORT_OHM = 50.0

# Stimulus of the pulse benches: one UI at the 50 % points, 15 ps linear ramps, 1 V differential
UI_S = 62.5e-12
RAMP_S = 15e-12
PULSE_START_S = 50e-12


# Pulse agreement: peak and RMS error as fractions of the reference peak
PULSE_TOLERANCE = {"peak": 0.03, "peak_time_s": 2e-12, "rms": 0.02, "worst": 0.04}
LINE_TOLERANCE = {"peak": 0.03, "peak_time_s": 3e-12, "rms": 0.02, "worst": 0.04}


class OutputError(Exception):
    pass


def run(deck, workdir, name, timeout_s=600):
    """Run one ngspice deck in batch mode and fail on a non-zero exit."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                            text=True, timeout=timeout_s)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise OutputError(f"ngspice exited with {result.returncode} on {path}")
    return workdir


def read_table(path, names, min_rows=1):
    """Read a wrdata file written with wr_singlescale and wr_vecnames, checking header, shape and values."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise OutputError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise OutputError(f"{path} is empty")
    header = lines[0].split()
    if header[1:] != list(names):
        raise OutputError(f"{path} has columns {header}, expected a scale and {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise OutputError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise OutputError(f"{path} line {number} is not numeric") from None
    table = np.array(rows)
    if len(rows) < min_rows:
        raise OutputError(f"{path} has {len(rows)} rows, expected at least {min_rows}")
    if not np.all(np.isfinite(table)):
        raise OutputError(f"{path} holds a value that is not finite")
    if len(rows) > 1 and not np.all(np.diff(table[:, 0]) > 0):
        raise OutputError(f"{path} has a scale that does not rise")
    return table


# BENCH DECKS

def port_bench(title, channel, sources, analysis, outfile, columns):
    return "\n".join([
        title,
        f".include {HERE / (channel + '.sp')}",
        *sources,
        f"rsp sp inp {PORT_OHM:g}",
        f"rsn sn inn {PORT_OHM:g}",
        f"xchannel inp inn outp outn channel_{channel}",
        f"rlp outp 0 {PORT_OHM:g}",
        f"rln outn 0 {PORT_OHM:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(columns)}",
        analysis,
        f"wrdata {outfile} {' '.join(columns)}",
        ".endc",
        ".end",
    ]) + "\n"


def ac_deck(channel, points, stop_hz, outfile):
    return port_bench(f"differential AC sweep of channel_{channel}", channel,
                      ["vsp sp 0 dc 0 ac 1", "vsn sn 0 dc 0 ac 1 180"],
                      f"ac lin {points} 0 {stop_hz:g}", outfile, ["v(outp)", "v(outn)"])


def pulse_deck(channel, stop_s, outfile):
    width = UI_S - RAMP_S
    return port_bench(f"one-UI differential pulse through channel_{channel}", channel,
                      [f"vsp sp 0 pulse(0 0.5 {PULSE_START_S:g} {RAMP_S:g} {RAMP_S:g} {width:g} 1)",
                       f"vsn sn 0 pulse(0 -0.5 {PULSE_START_S:g} {RAMP_S:g} {RAMP_S:g} {width:g} 1)"],
                      f"tran 0.5p {stop_s:g} 0 0.5p", outfile, ["v(outp)", "v(outn)"])


# RESPONSES

def ac_response(table):
    """Frequency and differential gain from the 1 V differential source to the far port."""
    freq = table[:, 0]
    outp = table[:, 1] + 1j * table[:, 2]
    outn = table[:, 3] + 1j * table[:, 4]
    return freq, (outp - outn) / 2


def sdd21_db(freq, gain, at_hz):
    """SDD21 in dB, which is twice the gain from the open-circuit source for matched 50 ohm ports."""
    index = int(np.argmin(np.abs(freq - at_hz)))
    if abs(freq[index] - at_hz) > 1e-6 * at_hz:
        raise OutputError(f"the sweep has no point at {at_hz:g} Hz")
    return 20 * math.log10(abs(2 * gain[index]))


def pulse_spectrum(freq):
    centre = PULSE_START_S + UI_S / 2 + RAMP_S / 2
    return UI_S * np.sinc(freq * UI_S) * np.sinc(freq * RAMP_S) * np.exp(-2j * np.pi * freq * centre)


def pulse_from_gain(freq, gain, step_s):
    """Inverse FFT of gain times the pulse spectrum on a uniform grid from 0 Hz, resampled to step_s."""
    spacing = freq[1] - freq[0]
    if freq[0] != 0 or not np.allclose(np.diff(freq), spacing, rtol=1e-6):
        raise OutputError("the sweep must start at 0 Hz with a uniform step")
    count = int(round(1 / (spacing * step_s)))
    spectrum = gain * pulse_spectrum(freq)
    spectrum[0] = spectrum[0].real
    wave = np.fft.irfft(spectrum, n=count) * count * spacing
    return np.arange(count) * step_s, wave


def differential_wave(table):
    return table[:, 0], table[:, 1] - table[:, 2]


def compare_pulses(time, measured, reference, tolerance=None):
    """Return (passed, detail) for a transient pulse against its reference on the same time grid.

    The RMS error is taken from 0.2 ns before the reference peak to 1 ns after it, and the worst
    error over the whole record.
    """
    limits = dict(PULSE_TOLERANCE, **(tolerance or {}))
    if len(time) < 100 or not np.all(np.isfinite(measured)) or not np.all(np.isfinite(reference)):
        return False, "no usable waveform"
    peak_index = np.argmax(np.abs(reference))
    peak_ref = reference[peak_index]
    if peak_ref == 0:
        return False, "reference pulse is zero"
    index = np.argmax(np.abs(measured))
    peak_error = measured[index] / peak_ref - 1
    shift = time[index] - time[peak_index]
    window = (time >= time[peak_index] - 0.2e-9) & (time <= time[peak_index] + 1e-9)
    rms = np.sqrt(np.mean((measured[window] - reference[window]) ** 2)) / abs(peak_ref)
    worst = np.max(np.abs(measured - reference)) / abs(peak_ref)
    passed = (abs(peak_error) <= limits["peak"] and abs(shift) <= limits["peak_time_s"]
              and rms <= limits["rms"] and worst <= limits["worst"])
    detail = (f"peak {measured[index] * 1e3:.2f} mV against {peak_ref * 1e3:.2f} mV ({peak_error * 100:+.2f} %), "
              f"peak time {shift * 1e12:+.1f} ps, RMS error {rms * 100:.2f} %, worst {worst * 100:.2f} % of peak")
    return passed, detail
