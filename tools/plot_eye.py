#!/usr/bin/env python3
"""Draws the far-end eyes of a lane run into doc/plots/lane_eyes.png, over the bits that the bench compared."""

import argparse
import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNELS = ("long", "short")
EYE_FIGURES = ("errors", "bits", "eye_mv", "eye_ui", "latency_ui", "phase_ui", "delay_ps")


class InputError(Exception):
    pass


# The lane bench passes first, skip and stop to measure eye (benches/lane_common.sh) and keeps
# measure's own UI, phase count and tail, so the defaults here are those of the bench.
@dataclass
class EyeSettings:
    first_bit: float = 2.0e-9  # launch of serial bit 0, start of its UI
    skip_bits: int = 0
    stop: float = 12.5e-9
    unit_interval: float = 62.5e-12
    phases: int = 64  # trial delays per UI
    tail: float = 125e-12  # samples this close to the record's end are left out


@dataclass
class ChannelEye:
    name: str
    figures: dict
    delay: float  # seconds from launch to the bench's sample
    indices: np.ndarray  # serial bits compared, in order
    instants: np.ndarray  # their sampling instants
    samples: np.ndarray  # far-end volts there
    height: float  # smallest one less largest zero there, volts
    traces: list  # (UI from the instant, volts) for each compared bit


# INPUTS
def read_text(path):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})") from error


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not a finite number")
    return value


def read_wave(path, column="vfar"):
    names = None
    rows = []
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{line_number}"
        if names is None:
            names = fields
            if names[0] != "time" or column not in names:
                raise InputError(f"{where}: expected a time column and a {column} column")
            continue
        if len(fields) != len(names):
            raise InputError(f"{where}: expected {len(names)} columns")
        rows.append([number(field, where) for field in fields])
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two samples")
    table = np.array(rows)
    time = table[:, 0]
    backwards = np.flatnonzero(np.diff(time) <= 0)
    if backwards.size:
        raise InputError(f"{path}: time does not increase after {time[backwards[0]]:.6g} s")
    return time, table[:, names.index(column)]


def read_bits(path):
    bits = []
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if set(text) - {"0", "1"}:
            raise InputError(f"{path}:{line_number}: bits must be 0 or 1")
        bits += [int(symbol) for symbol in text]
    if not bits:
        raise InputError(f"{path}: no bits")
    return np.array(bits)


def read_figures(path):
    figures = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.strip().startswith("#"):
            continue
        where = f"{path}:{line_number}"
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise InputError(f"{where}: expected name = number")
        if name in figures:
            raise InputError(f"{where}: {name} given twice")
        figures[name] = number(value.strip(), where)
    for name in EYE_FIGURES:
        if name not in figures:
            raise InputError(f"{path}: no {name}")
    for name in ("errors", "bits", "latency_ui"):
        if figures[name] != int(figures[name]) or figures[name] < 0:
            raise InputError(f"{path}: {name} = {figures[name]:g} is not a count")
    return figures


# SAMPLING INSTANTS
# measure eye picks its delay from a grid of UI / phases steps and prints it rounded to 0.01 ps.
# The grid step is rebuilt from latency_ui and phase_ui so that the instants are the bench's to the
# last digit, and the printed delay must agree with it, which it does not under another UI.
def bench_delay(figures, settings, path):
    steps = figures["phase_ui"] * settings.phases
    phase = round(steps)
    if abs(steps - phase) > 0.01 or not 0 <= phase < settings.phases:
        raise InputError(f"{path}: phase_ui = {figures['phase_ui']:g} is not a step of 1/{settings.phases} UI")
    index = int(figures["latency_ui"]) * settings.phases + phase
    delay = index * settings.unit_interval / settings.phases
    if abs(delay * 1e12 - figures["delay_ps"]) > 0.006:
        raise InputError(f"{path}: delay_ps = {figures['delay_ps']:.2f} where latency_ui and phase_ui give "
                         f"{delay * 1e12:.2f} ps at a UI of {settings.unit_interval * 1e12:g} ps")
    return delay


# The same bits, in the same order and with the same arithmetic, as measure eye at its delay.
def compared_bits(time, sent, delay, settings):
    last_sample = time[-1] - settings.tail
    indices = []
    instants = []
    for bit in range(settings.skip_bits, len(sent)):
        when = settings.first_bit + bit * settings.unit_interval + delay
        if when < time[0]:
            continue
        if when > last_sample:
            break
        indices.append(bit)
        instants.append(when)
    return np.array(indices, dtype=int), np.array(instants)


# TRACES
# Each compared bit gives one trace, a UI either side of its sampling instant, cut at the edges of
# the compared span (half a UI before the first instant, half a UI after the last) so that the
# start-up level and the bits after the last compared one are not drawn.
def bit_traces(time, voltage, instants, unit_interval):
    span_start = max(instants[0] - unit_interval / 2, time[0])
    span_end = min(instants[-1] + unit_interval / 2, time[-1])
    traces = []
    for instant in instants:
        start = max(instant - unit_interval, span_start)
        end = min(instant + unit_interval, span_end)
        inside = time[np.searchsorted(time, start, side="right"):np.searchsorted(time, end, side="left")]
        when = np.concatenate(([start], inside, [end]))
        traces.append(((when - instant) / unit_interval, np.interp(when, time, voltage)))
    return traces


def load_channel(folder, settings, name=None):
    name = name or folder.name
    time, voltage = read_wave(folder / "far.txt")
    sent = read_bits(folder / "serial.txt")
    figures = read_figures(folder / "eye.txt")
    if time[-1] < settings.stop - 1e-12:
        raise InputError(f"{folder / 'far.txt'}: the record ends at {time[-1] * 1e9:.4f} ns, "
                         f"before the stop at {settings.stop * 1e9:.4f} ns")

    delay = bench_delay(figures, settings, folder / "eye.txt")
    indices, instants = compared_bits(time, sent, delay, settings)
    if len(indices) == 0:
        raise InputError(f"{name}: no bit falls in the record")
    traces = bit_traces(time, voltage, instants, settings.unit_interval)
    if len(traces) != figures["bits"]:
        raise InputError(f"{name}: {len(traces)} bits drawn where {folder / 'eye.txt'} compared "
                         f"{figures['bits']:.0f}")

    # agreement with the bench's own figures
    samples = np.interp(instants, time, voltage)
    compared = sent[indices]
    errors = int(np.count_nonzero((samples > 0).astype(int) != compared))
    if errors != figures["errors"]:
        raise InputError(f"{name}: {errors} bit errors at the bench's instants where {folder / 'eye.txt'} "
                         f"gives {figures['errors']:.0f}")
    if compared.min() == compared.max():
        raise InputError(f"{name}: the compared bits hold one value only")
    height = samples[compared == 1].min() - samples[compared == 0].max()
    if abs(height * 1e3 - figures["eye_mv"]) > 0.01:
        raise InputError(f"{name}: the eye at the bench's instants is {height * 1e3:.2f} mV where "
                         f"{folder / 'eye.txt'} gives {figures['eye_mv']:.2f} mV")
    return ChannelEye(name, figures, delay, indices, instants, samples, height, traces)


# DRAWING
def draw(axis, eye):
    for phase, volts in eye.traces:
        axis.plot(phase, volts * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    axis.axvline(0, color="grey", linewidth=0.6)
    axis.set_title(f"{eye.name}: {eye.figures['eye_mv']:.0f} mV, {eye.figures['eye_ui']:.2f} UI, "
                   f"{len(eye.traces)} bits", fontsize=9)
    axis.set_xlabel("UI from the sampling instant")
    axis.set_xlim(-1, 1)
    axis.grid(alpha=0.3)


def main(argv=None):
    defaults = EyeSettings()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="a lane or lane_fixed run folder, holding long/ and short/")
    parser.add_argument("--first", type=float, default=defaults.first_bit, help="measure eye's --first, seconds")
    parser.add_argument("--skip", type=int, default=defaults.skip_bits, help="measure eye's --skip, bits")
    parser.add_argument("--stop", type=float, default=defaults.stop, help="measure eye's --stop, seconds")
    parser.add_argument("--title", default="lane at tt, schematic, trained codes (long: preset 3, short: short mode)")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "plots" / "lane_eyes.png")
    args = parser.parse_args(argv)
    settings = EyeSettings(first_bit=args.first, skip_bits=args.skip, stop=args.stop)

    try:
        eyes = [load_channel(args.run / channel, settings, channel) for channel in CHANNELS]
    except InputError as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    for eye in eyes:
        print(f"{eye.name}: {len(eye.traces)} bits drawn, serial bits {eye.indices[0]} to {eye.indices[-1]}, "
              f"sampled from {eye.instants[0] * 1e9:.4f} to {eye.instants[-1] * 1e9:.4f} ns, "
              f"eye {eye.height * 1e3:.2f} mV")

    try:
        import matplotlib
    except ImportError:
        print("plot_eye: drawing needs matplotlib (make plots installs it)", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), sharey=True)
    for axis, eye in zip(axes, eyes):
        draw(axis, eye)
    axes[0].set_ylabel("far-end differential voltage (mV)")
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=80)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
