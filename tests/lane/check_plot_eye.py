import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "tests" / "plot_eye"
MEASURE = ROOT / "build" / "bin" / "measure"
SCRIPT = ROOT / "tools" / "plot_eye.py"
CASES = ROOT / "tests" / "cases"

UI = 62.5e-12
FIRST = 2e-9
STOP = 12.5e-9
STEP = 1e-12
STARTUP = -0.06  # far-end level before bit 0 arrives
ONE, ZERO, ISI = 0.25, -0.15, 0.02

# Latency in UI, phase in 1/64 UI and bits compared of each channel. With the record ending at
# 12.5 ns and measure's 125 ps tail, bit 132 of the short channel and bit 126 of the long one fall
# 26 ps and 5 ps past the last sample.
KNOWN = {"short": (34, 27, 132), "long": (40, 5, 126)}

failures = 0


def report(passed, name, detail):
    global failures
    failures += not passed
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")


def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def delay_of(channel):
    latency, phase, _ = KNOWN[channel]
    return (latency * 64 + phase) * UI / 64


def levels(sent):
    previous = np.concatenate(([0], sent[:-1]))
    return np.where(sent == 1, ONE, ZERO) + np.where(previous == 1, ISI, -ISI)


# FAR END OF KNOWN ANSWER
# Each bit holds its level at its sampling instant and moves to the next one on a raised cosine, so
# the eye is highest exactly there: 230 mV less -130 mV, less about 0.1 mV where measure interpolates
# the 1 ps record across a peak. The start-up level holds until a UI before bit 0's instant.
def write_channel(folder, sent, delay, polarity=1):
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(round(STOP / STEP) + 1) * STEP
    knots = np.concatenate(([FIRST + delay - UI], FIRST + np.arange(len(sent)) * UI + delay))
    values = np.concatenate(([STARTUP], levels(sent)))
    index = np.clip(np.searchsorted(knots, time, side="right") - 1, 0, len(knots) - 2)
    fraction = np.clip((time - knots[index]) / UI, 0, 1)
    volts = polarity * (values[index] + (values[index + 1] - values[index]) * (1 - np.cos(np.pi * fraction)) / 2)
    lines = [" time vfar"] + [f" {when:.10e} {value:.10e}" for when, value in zip(time, volts)]
    (folder / "far.txt").write_text("\n".join(lines) + "\n")
    frames = ["".join(map(str, sent[start:start + 64])) for start in range(0, len(sent), 64)]
    (folder / "serial.txt").write_text("# serial bits\n" + "\n".join(frames) + "\n")


def measure_eye(folder, skip=0):
    done = subprocess.run([str(MEASURE), "eye", "--wave", str(folder / "far.txt"), "--bits", str(folder / "serial.txt"),
                           "--first", str(FIRST), "--skip", str(skip), "--stop", str(STOP)], capture_output=True, text=True)
    (folder / "eye.txt").write_text(done.stdout)
    return done.returncode


def figures(path):
    return {name.strip(): float(value) for name, _, value in
            (line.partition("=") for line in path.read_text().splitlines() if "=" in line)}


def plot(run, *options):
    done = subprocess.run([sys.executable, str(SCRIPT), str(run), *options], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


class RecordingAxis:
    def __init__(self):
        self.lines = []
        self.title = ""

    def plot(self, x, y, **_):
        self.lines.append((np.asarray(x), np.asarray(y)))

    def set_title(self, title, **_):
        self.title = title

    def __getattr__(self, name):
        return lambda *_, **__: None


if not MEASURE.is_file():
    report(False, "plot_eye_measure", "build/bin/measure is missing, run make first")
    sys.exit(1)
spec = importlib.util.spec_from_file_location("plot_eye", SCRIPT)
plot_eye = importlib.util.module_from_spec(spec)
sys.modules["plot_eye"] = plot_eye
spec.loader.exec_module(plot_eye)

shutil.rmtree(WORK, ignore_errors=True)
sent = prbs7(320)
good = WORK / "good"
for channel in KNOWN:
    write_channel(good / channel, sent, delay_of(channel))
    status = measure_eye(good / channel)
    found = figures(good / channel / "eye.txt")
    report(status == 0 and found.get("bits") == KNOWN[channel][2] and found.get("errors") == 0
           and abs(found.get("delay_ps", 0) - delay_of(channel) * 1e12) < 0.006 and abs(found.get("eye_mv", 0) - 360) < 0.2,
           f"plot_eye_reference_{channel}", f"measure eye gives {found}")

# BITS DRAWN ON EACH CHANNEL
settings = plot_eye.EyeSettings()
for channel, (_, _, count) in KNOWN.items():
    try:
        eye = plot_eye.load_channel(good / channel, settings)
    except plot_eye.InputError as error:
        report(False, f"plot_eye_loads_{channel}", str(error))
        continue
    report(len(eye.traces) == count and list(eye.indices) == list(range(count)), f"plot_eye_bits_{channel}",
           f"{len(eye.traces)} traces of bits {eye.indices[0]} to {eye.indices[-1]}, expected 0 to {count - 1}")

    expected = FIRST + np.arange(count) * UI + delay_of(channel)
    shift = np.abs(eye.instants - expected).max() if len(eye.instants) == count else np.inf
    report(shift < 1e-15, f"plot_eye_instants_{channel}", f"instants within {shift * 1e12:.4f} ps of the known ones")

    # the drawn trace through each instant holds that bit's level, ones above zero
    centres = np.array([np.interp(0, phase, volts) for phase, volts in eye.traces])
    wanted = levels(sent)[:count]
    miss = np.abs(centres - wanted).max() if len(centres) == count else np.inf
    report(miss < 0.5e-3, f"plot_eye_levels_{channel}", f"traces within {miss * 1e3:.3f} mV of the known levels at 0 UI")

    # nothing before the first compared bit's UI and nothing after the last one's
    starts = [phase[0] for phase, _ in eye.traces]
    ends = [phase[-1] for phase, _ in eye.traces]
    inner = len(eye.traces) > 2 and all(abs(start + 1) < 1e-9 for start in starts[1:]) and \
        all(abs(end - 1) < 1e-9 for end in ends[:-1])
    report(abs(starts[0] + 0.5) < 1e-9 and abs(ends[-1] - 0.5) < 1e-9 and inner, f"plot_eye_span_{channel}",
           f"first trace from {starts[0]:.3f} UI, last to {ends[-1]:.3f} UI, others over -1 to 1 UI: {inner}")

    axis = RecordingAxis()
    plot_eye.draw(axis, eye)
    inside = all(x.min() >= -1 - 1e-9 and x.max() <= 1 + 1e-9 for x, _ in axis.lines)
    report(len(axis.lines) == count and f"{count} bits" in axis.title and inside, f"plot_eye_draw_{channel}",
           f"{len(axis.lines)} lines, title '{axis.title}'")

# SKIPPED BITS
# The bench's skip moves the first compared bit, and a plot with another skip must not pass.
skipped = WORK / "skip" / "short"
write_channel(skipped, sent, delay_of("short"))
measure_eye(skipped, skip=5)
try:
    eye = plot_eye.load_channel(skipped, plot_eye.EyeSettings(skip_bits=5))
    report(len(eye.traces) == KNOWN["short"][2] - 5 and eye.indices[0] == 5, "plot_eye_skip",
           f"{len(eye.traces)} traces from bit {eye.indices[0]}")
except plot_eye.InputError as error:
    report(False, "plot_eye_skip", str(error))
try:
    plot_eye.load_channel(skipped, settings)
    report(False, "plot_eye_skip_mismatch", "a plot without the skip drew the skipped run")
except plot_eye.InputError as error:
    report("bits drawn" in str(error), "plot_eye_skip_mismatch", str(error))

# WHOLE SCRIPT
status, output, errors = plot(good, "--out", str(WORK / "lane_eyes.png"))
counted = all(f"{channel}: {count} bits drawn, serial bits 0 to {count - 1}," in output
              for channel, (_, _, count) in KNOWN.items())
has_matplotlib = subprocess.run([sys.executable, "-c", "import matplotlib"], capture_output=True).returncode == 0
if has_matplotlib:
    drawn = status == 0 and (WORK / "lane_eyes.png").stat().st_size > 0
    detail = f"status {status}, PNG written: {drawn}"
else:
    drawn = status != 0 and "needs matplotlib" in errors
    detail = f"status {status}, no matplotlib here, so the PNG is not drawn"
report(counted and drawn, "plot_eye_script", f"{detail}, output {output.strip()!r} {errors.strip()!r}")


# MISSING AND GARBLED INPUTS
# Every case is a copy of the good run with one thing wrong, and the script must stop on it with a
# message that names it, before it looks for matplotlib.
def broken(name, change, expected, *options):
    run = WORK / name
    shutil.copytree(good, run)
    change(run)
    status, _, errors = plot(run, "--out", str(WORK / f"{name}.png"), *options)
    report(status != 0 and errors.startswith("plot_eye: ") and expected in errors and "matplotlib" not in errors,
           f"plot_eye_fails_{name}", f"status {status}, {errors.strip()!r}")


def edit_figure(name, value):
    def change(run):
        path = run / "short" / "eye.txt"
        found = figures(path)
        found[name] = value(found[name])
        path.write_text("".join(f"{key} = {number:g}\n" for key, number in found.items()))
    return change


def copy_case(case, target):
    return lambda run: shutil.copy(CASES / case, run / "short" / target)


broken("no_far", lambda run: (run / "short" / "far.txt").unlink(), "short/far.txt: missing")
broken("no_serial", lambda run: (run / "long" / "serial.txt").unlink(), "long/serial.txt: missing")
broken("no_eye", lambda run: (run / "short" / "eye.txt").unlink(), "short/eye.txt: missing")
broken("no_channel", lambda run: shutil.rmtree(run / "long"), "long/far.txt: missing")
broken("far_garbled", copy_case("bench-wave-garbled.txt", "far.txt"), "'0.1x' is not a number")
broken("far_ragged", copy_case("bench-wave-ragged.txt", "far.txt"), "expected 2 columns")
broken("far_backwards", copy_case("bench-wave-backwards.txt", "far.txt"), "time does not increase")
broken("eye_garbled", copy_case("plot-eye-figures-garbled.txt", "eye.txt"), "'364.38 mV' is not a number")
broken("eye_no_delay", copy_case("plot-eye-figures-no-delay.txt", "eye.txt"), "no delay_ps")
broken("serial_garbled", copy_case("plot-eye-serial-garbled.txt", "serial.txt"), "serial.txt:3: bits must be 0 or 1")
broken("one_bit_more", edit_figure("bits", lambda bits: bits + 1), "132 bits drawn where")
broken("one_bit_fewer", edit_figure("bits", lambda bits: bits - 1), "132 bits drawn where")
broken("twice_the_ui", edit_figure("delay_ps", lambda delay: 2 * delay), "at a UI of 62.5 ps")
broken("other_errors", edit_figure("errors", lambda errors: errors + 1), "0 bit errors")
broken("other_eye", edit_figure("eye_mv", lambda eye: eye + 0.05), "the eye at the bench's instants is")
broken("short_record", lambda run: None, "before the stop at 13.0000 ns", "--stop", "13e-9")
broken("swapped_far_end", lambda run: write_channel(run / "short", sent, delay_of("short"), polarity=-1), "bit errors")

sys.exit(1 if failures else 0)
