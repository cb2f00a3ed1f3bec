#!/usr/bin/env python3
import argparse
import math
import pathlib
import sys
import tomllib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
REFERENCE_HZ = 8e9
PORT_OHM = 50.0
FAREND = {"termination_ohm": 50.0, "decoupling_f": 4e-9, "pad_f": 200e-15}
RESPONSE_STEP_HZ = 1e12 / 16384   # the model's FFT bin at 1 ps over 16384 points
RESPONSE_STOP_HZ = 100e9


# BRANCH FITS

def high_pass_basis(freq, corners):
    s = 1j * freq[:, None] / corners[None, :]
    return s / (1 + s)


def fit_branches(freq, target, corners):
    """Least-squares weights of first-order high-pass branches whose real part follows target."""
    basis = high_pass_basis(freq, corners).real
    weight = 1 / target
    values, *_ = np.linalg.lstsq(basis * weight[:, None], target * weight, rcond=None)
    if np.any(values <= 0):
        raise ValueError(f"branch fit gave a non-positive value {values}, move the corners")
    return values


# PER-MM LINE

def line_per_mm(spec, fit):
    freq = np.logspace(*np.log10(np.array(fit["band_ghz"]) * 1e9), 300)
    skin_corners = np.array(fit["skin_corners_ghz"]) * 1e9
    dielectric_corners = np.array(fit["dielectric_corners_ghz"]) * 1e9
    td = spec["delay_ps_per_mm"] * 1e-12
    l_odd, l_even = spec["zodd_ohm"] * td, spec["zeven_ohm"] * td
    c_odd, c_even = td / spec["zodd_ohm"], td / spec["zeven_ohm"]

    skin_r = fit_branches(freq, spec["rskin_ohm_per_mm_at_1ghz"] * np.sqrt(freq / 1e9), skin_corners)
    diel_g = fit_branches(freq, 2 * np.pi * freq * c_odd * spec["tan_delta"], dielectric_corners)
    line = {
        "rdc": spec["rdc_ohm_per_mm"],
        "skin_r": skin_r,
        "skin_l": skin_r / (2 * np.pi * skin_corners),
        "diel_g": diel_g,
        "diel_c": diel_g / (2 * np.pi * dielectric_corners),
        "l_mutual": (l_even - l_odd) / 2,
        "c_mutual": (c_odd - c_even) / 2,
    }

    # Take the branches' own L and C at 8 GHz out of the main L and C, so both modes keep their impedance there.
    w = 2 * np.pi * REFERENCE_HZ
    line["l_self"] = (l_even + l_odd) / 2 - skin_impedance(line, np.array([REFERENCE_HZ]))[0].imag / w
    line["c_ground"] = c_even - dielectric_admittance(line, np.array([REFERENCE_HZ]))[0].imag / w
    return line


def skin_impedance(line, freq):
    w = 2 * np.pi * freq[:, None]
    r, l = line["skin_r"][None, :], line["skin_l"][None, :]
    return np.sum(1j * w * l * r / (r + 1j * w * l), axis=1)


def dielectric_admittance(line, freq):
    w = 2 * np.pi * freq[:, None]
    g, c = line["diel_g"][None, :], line["diel_c"][None, :]
    return np.sum(1j * w * c * g / (g + 1j * w * c), axis=1)


# ODD-MODE ABCD

def series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def cascade(*blocks):
    total = blocks[0]
    for block in blocks[1:]:
        total = np.einsum("ijf,jkf->ikf", total, block)
    return total


def odd_series_shunt(line, freq, dl):
    w = 2 * np.pi * freq
    return {
        "l": 1j * w * (line["l_self"] - line["l_mutual"]) * dl,
        "c": 1j * w * (line["c_ground"] + 2 * line["c_mutual"]) * dl,
        "loss": (line["rdc"] + skin_impedance(line, freq)) * dl,
        "diel": dielectric_admittance(line, freq) * dl,
    }


def connector_elements(connector):
    td = connector["delay_ps"] * 1e-12
    l_odd, l_even = connector["zodd_ohm"] * td, connector["zeven_ohm"] * td
    c_odd, c_even = td / connector["zodd_ohm"], td / connector["zeven_ohm"]
    return {
        "l_self": (l_even + l_odd) / 4,
        "l_mutual": (l_even - l_odd) / 4,
        "c_ground": c_even,
        "c_mutual": (c_odd - c_even) / 2,
    }


def connector_abcd(connector, freq):
    parts = connector_elements(connector)
    w = 2 * np.pi * freq
    arm = series(1j * w * (parts["l_self"] - parts["l_mutual"]))
    return cascade(arm, shunt(1j * w * (parts["c_ground"] + 2 * parts["c_mutual"])), arm)


def sdd21(abcd):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2 / (a + b / PORT_OHM + c * PORT_OHM + d)


# CHANNEL LAYOUT

def section_counts(spec, length_mm):
    total = max(2, math.ceil(length_mm * spec["delay_ps_per_mm"] / spec["section_ps"]))
    if "connector" not in spec:
        return [total]
    first = max(1, round(total * spec["connector"]["position"]))
    return [first, total - first]


def layout(spec, length_mm):
    """Blocks from the near port to the far one, shared by the netlist writer and the ABCD model."""
    every = spec["loss_every"]
    blocks = []
    for index, count in enumerate(section_counts(spec, length_mm)):
        if index:
            blocks.append(("connector", None))
        blocks.append(("end", None))
        lumps = {}
        for start in range(0, count, every):
            group = min(every, count - start)
            lumps[start + group // 2] = group
        for k in range(count):
            if k in lumps:
                blocks.append(("loss", lumps[k]))
            blocks.append(("last" if k == count - 1 else "cell", None))
    return blocks


def channel_abcd(spec, line, freq, length_mm):
    dl = length_mm / sum(section_counts(spec, length_mm))
    unit = odd_series_shunt(line, freq, dl)
    cell = cascade(series(unit["l"]), shunt(unit["c"]))
    last = cascade(series(unit["l"]), shunt(unit["c"] / 2))
    end = shunt(unit["c"] / 2)
    total = None
    for kind, count in layout(spec, length_mm):
        if kind == "cell":
            block = cell
        elif kind == "last":
            block = last
        elif kind == "end":
            block = end
        elif kind == "loss":
            block = cascade(series(unit["loss"] * count), shunt(unit["diel"] * count))
        else:
            block = connector_abcd(spec["connector"], freq)
        total = block if total is None else cascade(total, block)
    return total


def loss_db(spec, line, freq, length_mm):
    return -20 * np.log10(np.abs(sdd21(channel_abcd(spec, line, freq, length_mm))))


def solve_length(spec, line):
    target = spec["loss_db_at_8ghz"]
    at = np.array([REFERENCE_HZ])
    low, high = 1.0, 2000.0
    for _ in range(50):
        middle = (low + high) / 2
        if loss_db(spec, line, at, middle)[0] < target:
            low = middle
        else:
            high = middle
    return round((low + high) / 2, 3)


def distributed_abcd(z, y, length_mm):
    gamma, z0 = np.sqrt(z * y), np.sqrt(z / y)
    gl = gamma * length_mm
    return np.array([[np.cosh(gl), z0 * np.sinh(gl)], [np.sinh(gl) / z0, np.cosh(gl)]])


def distributed_abcd_channel(spec, freq, length_mm, line=None):
    """Continuous line with the ladder's own branches or, without a line, with exact sqrt(f) skin and tan delta."""
    if line is None:
        w = 2 * np.pi * freq
        td = spec["delay_ps_per_mm"] * 1e-12
        z = spec["rdc_ohm_per_mm"] + (1 + 1j) * spec["rskin_ohm_per_mm_at_1ghz"] * np.sqrt(freq / 1e9)
        z = z + 1j * w * spec["zodd_ohm"] * td
        y = 1j * w * td / spec["zodd_ohm"] * (1 - 1j * spec["tan_delta"])
    else:
        unit = odd_series_shunt(line, freq, 1.0)
        z, y = unit["l"] + unit["loss"], unit["c"] + unit["diel"]
    if "connector" not in spec:
        return distributed_abcd(z, y, length_mm)
    position = spec["connector"]["position"]
    return cascade(distributed_abcd(z, y, length_mm * position),
                   connector_abcd(spec["connector"], freq),
                   distributed_abcd(z, y, length_mm * (1 - position)))


def distributed_loss_db(spec, freq, length_mm, line=None):
    return -20 * np.log10(np.abs(sdd21(distributed_abcd_channel(spec, freq, length_mm, line))))


# NETLISTS

def number(value):
    return f"{value:.6g}"


def cell_subckt(name, line, dl, shunt_scale):
    c_ground = number(line["c_ground"] * dl * shunt_scale)
    return [
        f".subckt {name} ip in op on",
        f"lp ip op {number(line['l_self'] * dl)}",
        f"ln in on {number(line['l_self'] * dl)}",
        f"k lp ln {number(line['l_mutual'] / line['l_self'])}",
        f"cgp op 0 {c_ground}",
        f"cgn on 0 {c_ground}",
        f"cm op on {number(line['c_mutual'] * dl * shunt_scale)}",
        ".ends",
    ]


def end_subckt(name, line, dl):
    c_ground = number(line["c_ground"] * dl / 2)
    return [
        f".subckt {name} p n",
        f"cgp p 0 {c_ground}",
        f"cgn n 0 {c_ground}",
        f"cm p n {number(line['c_mutual'] * dl / 2)}",
        ".ends",
    ]


def loss_subckt(name, line, length):
    rows = [f".subckt {name} ip in op on"]
    last = len(line["skin_r"])
    for side in "pn":
        rows.append(f"rdc{side} i{side} s0{side} {number(line['rdc'] * length)}")
        for k, (r, l) in enumerate(zip(line["skin_r"], line["skin_l"])):
            end = f"o{side}" if k == last - 1 else f"s{k + 1}{side}"
            rows.append(f"rs{k}{side} s{k}{side} {end} {number(r * length)}")
            rows.append(f"ls{k}{side} s{k}{side} {end} {number(l * length)}")
        for k, (g, c) in enumerate(zip(line["diel_g"], line["diel_c"])):
            rows.append(f"rd{k}{side} o{side} d{k}{side} {number(1 / (g * length))}")
            rows.append(f"cd{k}{side} d{k}{side} 0 {number(c * length)}")
    rows.append(".ends")
    return rows


def connector_subckt(name, connector):
    parts = connector_elements(connector)
    coupling = number(parts["l_mutual"] / parts["l_self"])
    return [
        f".subckt {name} ip in op on",
        f"l1p ip mp {number(parts['l_self'])}",
        f"l1n in mn {number(parts['l_self'])}",
        f"l2p mp op {number(parts['l_self'])}",
        f"l2n mn on {number(parts['l_self'])}",
        f"k1 l1p l1n {coupling}",
        f"k2 l2p l2n {coupling}",
        f"cgp mp 0 {number(parts['c_ground'])}",
        f"cgn mn 0 {number(parts['c_ground'])}",
        f"cm mp mn {number(parts['c_mutual'])}",
        ".ends",
    ]


def channel_netlist(name, spec, line, length_mm):
    counts = section_counts(spec, length_mm)
    dl = length_mm / sum(counts)
    prefix = f"channel_{name}"
    blocks = layout(spec, length_mm)
    rows = [
        "* Generated by channels/make_channels.py from channels/channels.toml, do not edit.",
        f"* {spec['title']}, {length_mm:g} mm in {sum(counts)} sections of {number(dl)} mm,"
        f" {spec['loss_db_at_8ghz']:g} dB SDD21 loss at 8 GHz between 50 ohm ports",
        "",
    ]
    rows += cell_subckt(f"{prefix}_cell", line, dl, 1.0) + [""]
    rows += cell_subckt(f"{prefix}_last", line, dl, 0.5) + [""]
    rows += end_subckt(f"{prefix}_end", line, dl) + [""]
    for count in sorted({count for kind, count in blocks if kind == "loss"}):
        rows += loss_subckt(f"{prefix}_loss{count}", line, dl * count) + [""]
    if "connector" in spec:
        rows += connector_subckt(f"{prefix}_connector", spec["connector"]) + [""]

    rows.append(f".subckt {prefix} inp inn outp outn")
    through = [kind for kind, _ in blocks if kind != "end"]
    node = ("inp", "inn")
    passed = 0
    for index, (kind, count) in enumerate(blocks):
        if kind == "end":
            rows.append(f"xe{index} {node[0]} {node[1]} {prefix}_end")
            continue
        passed += 1
        out = ("outp", "outn") if passed == len(through) else (f"t{index}p", f"t{index}n")
        subckt = f"{prefix}_loss{count}" if kind == "loss" else f"{prefix}_{kind}"
        rows.append(f"x{index} {node[0]} {node[1]} {out[0]} {out[1]} {subckt}")
        node = out
    rows.append(".ends")
    return "\n".join(rows) + "\n"


def farend_netlist():
    return "\n".join([
        "* Generated by channels/make_channels.py, do not edit.",
        "",
        ".subckt farend inp inn",
        f"rtp inp centre {number(FAREND['termination_ohm'])}",
        f"rtn inn centre {number(FAREND['termination_ohm'])}",
        "* The centre node must keep no DC path to ground, so the driver current flows only in its own loads.",
        f"cdec centre 0 {number(FAREND['decoupling_f'])}",
        f"cpadp inp 0 {number(FAREND['pad_f'])}",
        f"cpadn inn 0 {number(FAREND['pad_f'])}",
        ".ends",
    ]) + "\n"


# RESPONSE TABLES

def response_grid():
    return np.arange(int(RESPONSE_STOP_HZ / RESPONSE_STEP_HZ) + 1) * RESPONSE_STEP_HZ


def farend_load(freq, pad_f=FAREND["pad_f"]):
    """Odd-mode far-end load per side: the centre node is a virtual ground, so 50 ohm beside the pad."""
    return 1 / (1 / FAREND["termination_ohm"] + 2j * np.pi * freq * pad_f)


def channel_response(spec, line, length_mm, freq, pad_f=FAREND["pad_f"]):
    """Input impedance per side and far-end over near-end differential voltage, far end attached."""
    abcd = channel_abcd(spec, line, freq, length_mm)
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    load = farend_load(freq, pad_f)
    return (a * load + b) / (c * load + d), load / (a * load + b)


def response_table(name, spec, line, length_mm):
    freq = response_grid()
    zin, gain = channel_response(spec, line, length_mm, freq)
    rows = [
        "# Generated by channels/make_channels.py from channels/channels.toml, do not edit.",
        f"# channel_{name} with the far end (50 ohm per side to a decoupled centre, {FAREND['pad_f'] * 1e15:g} fF"
        " per side), odd mode",
        "frequency_hz\tzin_re\tzin_im\th_re\th_im",
    ]
    for f, z, h in zip(freq, zin, gain):
        rows.append(f"{f:.6f}\t{z.real:.9g}\t{z.imag:.9g}\t{h.real:.9g}\t{h.imag:.9g}")
    return "\n".join(rows) + "\n"


# MAIN

def build(parameters):
    channels = {}
    for name, spec in parameters["channel"].items():
        line = line_per_mm(spec, parameters["fit"])
        length = solve_length(spec, line)
        channels[name] = {"spec": spec, "line": line, "length_mm": length}
    return channels


def load_parameters(path=HERE / "channels.toml"):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def report(name, channel):
    spec, line, length = channel["spec"], channel["line"], channel["length_mm"]
    band = np.linspace(1e9, 16e9, 61)
    ladder = loss_db(spec, line, band, length)
    same_branches = distributed_loss_db(spec, band, length, line)
    exact = distributed_loss_db(spec, band, length)
    counts = section_counts(spec, length)
    lumps = sum(1 for kind, _ in layout(spec, length) if kind == "loss")
    return (f"{name}: {length:g} mm, {sum(counts)} sections, {lumps} loss lumps, "
            f"{loss_db(spec, line, np.array([REFERENCE_HZ]), length)[0]:.3f} dB at 8 GHz; worst in 1 to 16 GHz: "
            f"ladder against its continuous line {np.max(np.abs(ladder - same_branches)):.3f} dB, "
            f"branch fit against sqrt(f) and tan delta {np.max(np.abs(same_branches - exact)):.3f} dB")


def main():
    parser = argparse.ArgumentParser(description="Write the channel and far-end netlists and the channel response tables.")
    parser.add_argument("--out", type=pathlib.Path, default=HERE)
    args = parser.parse_args()

    channels = build(load_parameters())
    for name, channel in channels.items():
        (args.out / f"{name}.sp").write_text(channel_netlist(name, channel["spec"], channel["line"], channel["length_mm"]))
        (args.out / f"{name}_response.tsv").write_text(
            response_table(name, channel["spec"], channel["line"], channel["length_mm"]))
        print(report(name, channel))
    (args.out / "farend.sp").write_text(farend_netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
