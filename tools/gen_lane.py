#!/usr/bin/env python3
"""Writes lane/serialiser.sp and lane/lane.sp from lane/bit_order.tsv."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "lane" / "bit_order.tsv"

# CML TREE WIRING
# 2 GHz stage: (a, b) selectors of each mux2, 4 GHz stage: (a, b) of the 2 GHz outputs.
# A mux2 sends its a bit, then its b bit, so selector j lands on serial slot j of each phase.
MUX2G = [(0, 4), (2, 6), (1, 5), (3, 7)]
MUX4G = [(0, 1), (2, 3)]

WIRE_FF = {
    "ring_select": 25,   # s and sb lines across eight selectors
    "register_q": 4,     # flop to selector
    "retime_q": 4,       # retiming flip-flop to level shifter, placed beside it
    "shifter_out": 10,   # level shifter to its sampling latch, placed beside it
    "cml_2g": 15,        # sampling latch to 2 GHz mux2
    "cml_4g": 15,        # 2 GHz mux2 to 4 GHz mux2
    "cml_8g": 20,        # 4 GHz mux2 to first latches
    "clock_2g": 70,      # 2 GHz clock to four mux2 and eight sampling latches
    "clock_4g": 25,      # 4 GHz clock to two mux2
    "clock_8g": 60,      # 8 GHz spine over six latches and three AMUXes
    "latch": 10,         # latch to latch or AMUX
    "amux_out": 30,      # AMUX to predriver
    "driver_in": 20,     # predriver to driver bases
    "tail": 15,          # DAC to driver emitters
    "out": 15,           # driver collectors to loads and pads
    "trim_gate": 15,     # translator to the gates of both loads and the replica
    "calibration": 30,   # rref, rcal_enable and rcal_high between the replica and the lane's edge
}

# SUPPLY GROUPS
# Each block group of the lane draws from its own net behind a 0 V source on each supply that it
# uses, so that the lane bench can split the supply current. The serialiser stays one group because
# its two supplies already part its CMOS (vdd) from its CML (vcc).
GROUPS = {
    "bias": ("vdd",),
    "serialiser": ("vcc", "vdd"),
    "clock8": ("vcc",),
    "streams": ("vcc", "vdd"),
    "predrivers": ("vcc", "vdd"),
    "dacs": ("vdd",),
    "trim": ("vcc", "vdd"),
    "driver": ("vcc",),
}


def read_table():
    rows = []
    for line in TABLE.read_text().splitlines():
        if not line.strip() or line.startswith("#") or line.startswith("word_bit"):
            continue
        fields = line.split("\t")
        if len(fields) != 5:
            sys.exit(f"bit order table: bad line: {line!r}")
        bit, bank, selector, phase, serial = fields
        rows.append((int(bit), bank, int(selector), int(phase), int(serial)))
    if sorted(r[0] for r in rows) != list(range(64)):
        sys.exit("bit order table: word bits must be 0..63 once each")
    return rows


def serial_slot(selector):
    """Slot of a selector's bit within its 8-bit phase, as wired by the CML tree."""
    for half, (lower, upper) in enumerate(MUX4G):
        for step, mux in enumerate((lower, upper)):
            a, b = MUX2G[mux]
            for order, source in enumerate((a, b)):
                if source == selector:
                    # the 4 GHz mux interleaves its a and b: a0 b0 a1 b1; the two halves are even and odd
                    return 2 * (2 * order + step) + half
    sys.exit(f"selector {selector} is not wired")


def check_table(rows):
    seen = set()
    for bit, bank, selector, phase, serial in rows:
        if (selector, phase) in seen:
            sys.exit(f"bit order table: selector {selector} input {phase} used twice")
        seen.add((selector, phase))
        if serial != 8 * phase + serial_slot(selector):
            sys.exit(f"bit order table: word bit {bit} is wired to serial {8 * phase + serial_slot(selector)}, not {serial}")
        if (bank == "A") != (phase < 4) or (bank == "A") != (bit < 32):
            sys.exit(f"bit order table: word bit {bit} must be in bank A exactly when read in phases 0 to 3")


def wire(net, kind):
    return f"cw_{net} {net} vss {WIRE_FF[kind]}f"


def rail(supply, group):
    if supply not in GROUPS[group]:
        sys.exit(f"lane generator: group {group} has no {supply} net")
    return f"{supply}_{group}"


def rails(group):
    return " ".join(rail(supply, group) for supply in ("vcc", "vdd"))


def ammeters():
    return [f"vm_{supply}_{group} {supply} {rail(supply, group)} 0" for group, supplies in GROUPS.items() for supply in supplies]


def pair_wires(stems, kind, join=""):
    return [wire(f"{stem}{join}{side}", kind) for stem in stems for side in ("p", "n")]


def selector_inputs(rows):
    """Register output feeding each selector input, R for bank A and bank B for the rest."""
    source = {}
    for bit, bank, selector, phase, serial in rows:
        source[(selector, phase)] = f"r{bit}" if bank == "A" else f"b{bit}"
    return source


def register_outputs(rows):
    return sorted(selector_inputs(rows).values(), key=lambda n: int(n[1:]))


def front_end(rows):
    """Ring, selectors and retiming flip-flops, from the register's outputs to the retimed bits."""
    inputs = " ".join(register_outputs(rows))
    retimed = " ".join(f"t{j} tb{j}" for j in range(8))
    out = [
        "* RING, SELECTORS AND RETIMING FLIP-FLOPS",
        "* The lane decks begin at the register's outputs. The register is logic that the flow times,",
        "* and its outputs are driven by sources measured on the kit flip-flop at the corner.",
        f".subckt front_end {inputs} ck2c load {retimed} vdd vss",
        "",
        "* ONE-HOT RING",
    ]
    sel = " ".join(f"s{p}" for p in range(8))
    selb = " ".join(f"sb{p}" for p in range(8))
    out.append(f"xring ck2c load {sel} {selb} vdd vss onehot_ring")
    for p in range(8):
        out.append(wire(f"s{p}", "ring_select"))
        out.append(wire(f"sb{p}", "ring_select"))
    out += ["", "* SELECTORS AND RETIMING FLIP-FLOPS ON THE FALLING CK2C EDGE"]
    source = selector_inputs(rows)
    for j in range(8):
        selected = " ".join(source[(j, p)] for p in range(8))
        out.append(f"xsel{j} {selected} {sel} {selb} so{j} sob{j} vdd vss sel8")
        out.append(f"xrt{j} so{j} ck2c t{j} tb{j} vdd vss retime")
    for net in register_outputs(rows):
        out.append(wire(net, "register_q"))
    out += ["", ".ends front_end", ""]
    return out


def serialiser(rows):
    inputs = " ".join(register_outputs(rows))
    retimed = " ".join(f"t{j} tb{j}" for j in range(8))
    out = [
        "* Generated by tools/gen_lane.py from lane/bit_order.tsv; edit those, not this file.",
        "",
        *front_end(rows),
        f".subckt serialiser {inputs} ck2c load ck2p ck2n ck4p ck4n ep en op on nbias vcc vdd vss",
        "",
        "* FRONT END AND LEVEL SHIFTERS",
        f"xfront {inputs} ck2c load {retimed} vdd vss front_end",
    ]
    for j in range(8):
        out.append(wire(f"t{j}", "retime_q"))
        out.append(wire(f"tb{j}", "retime_q"))
        out.append(f"xshift{j} t{j} tb{j} l{j}p l{j}n nbias vcc vdd vss cmos2cml")
        out.append(wire(f"l{j}p", "shifter_out"))
        out.append(wire(f"l{j}n", "shifter_out"))
    out += [
        "",
        "* CLOCK BUFFERS, 2 AND 4 GHZ",
        "xck2 ck2p ck2n c2p c2n nbias vcc vss ckbuf units=10",
        "xck4 ck4p ck4n c4p c4n nbias vcc vss ckbuf units=15",
        wire("c2p", "clock_2g"),
        wire("c2n", "clock_2g"),
        wire("c4p", "clock_4g"),
        wire("c4n", "clock_4g"),
        "",
        "* SAMPLING LATCHES, 2 GHZ",
        "* Every level shifter output is sampled on the rising ck2 edge, so both inputs of a 2 GHz mux2",
        "* are taken at one instant and the CMOS delay may move by most of a 500 ps bit over corners. Fed",
        "* directly, the a input passed through the whole high half and left a window of half a bit.",
    ]
    for j in range(8):
        out.append(f"xl2g{j} l{j}p l{j}n c2n c2p k{j}p k{j}n vss nbias vcc vdd vss latch")
        out.append(wire(f"k{j}p", "cml_2g"))
        out.append(wire(f"k{j}n", "cml_2g"))
    out += [
        "",
        "* 8:4 AT 2 GHZ",
    ]
    for k, (a, b) in enumerate(MUX2G):
        out.append(f"xm2g{k} k{a}p k{a}n k{b}p k{b}n c2p c2n y{k}p y{k}n nbias vcc vdd vss mux2 units=16")
        out.append(wire(f"y{k}p", "cml_4g"))
        out.append(wire(f"y{k}n", "cml_4g"))
    out += ["", "* 4:2 AT 4 GHZ, EVEN AND ODD STREAMS"]
    names = ["e", "o"]
    for k, (a, b) in enumerate(MUX4G):
        n = names[k]
        out.append(f"xm4g{k} y{a}p y{a}n y{b}p y{b}n c4p c4n {n}p {n}n nbias vcc vdd vss mux2 units=24")
        out.append(wire(f"{n}p", "cml_8g"))
        out.append(wire(f"{n}n", "cml_8g"))
    out += ["", ".ends serialiser", ""]
    return "\n".join(out)


def streams():
    out = [
        "* PRE, MAIN AND POST STREAMS AND THEIR AMUXES",
        "* Latches and AMUXes have their own clock ports so that a phase bench can skew one against",
        "* the other. The lane joins them on one 8 GHz clock.",
        ".subckt streams ep en op on lckp lckn ackp ackn apre_p apre_n amain_p amain_n apost_p apost_n pd nbias vcc vdd vss",
        "",
        "* LATCHES",
        "* Both streams are captured on the same falling edge of lck, by xe1 and by the odd master xom,",
        "* so one clock phase must sit inside one 125 ps bit of both, not two phases 62.5 ps apart. The",
        "* half-UI offset that the AMUXes need is made after the capture by xo1, and each later latch",
        "* delays one UI.",
        "xe1 ep en lckp lckn e1p e1n vss nbias vcc vdd vss latch",
        "xom op on lckp lckn omp omn vss nbias vcc vdd vss latch",
        "xe2 e1p e1n lckn lckp e2p e2n vss nbias vcc vdd vss latch",
        "xe3 e2p e2n lckp lckn e3p e3n pd nbias vcc vdd vss latch",
        "xo1 omp omn lckn lckp o1p o1n vss nbias vcc vdd vss latch",
        "xo2 o1p o1n lckp lckn o2p o2n vss nbias vcc vdd vss latch",
        "xo3 o2p o2n lckn lckp o3p o3n pd nbias vcc vdd vss latch",
    ]
    out += pair_wires(("e1", "om", "e2", "e3", "o1", "o2", "o3"), "latch")
    out += [
        "",
        "* AMUXES",
        "xamux_pre o1p o1n e1p e1n ackp ackn apre_p apre_n pd nbias vcc vdd vss amux",
        "xamux_main e2p e2n o2p o2n ackp ackn amain_p amain_n vss nbias vcc vdd vss amux",
        "xamux_post o3p o3n e3p e3n ackp ackn apost_p apost_n pd nbias vcc vdd vss amux",
        "",
        ".ends streams",
        "",
    ]
    return "\n".join(out)


def lane(rows):
    data = " ".join(register_outputs(rows))
    codes = " ".join(f"{tap}{i}" for tap in ("pre", "main", "post") for i in range(6))
    trim = " ".join(f"trim{i}" for i in range(6))
    gates = " ".join(f"g{i}" for i in range(6))
    out = [
        "* Generated by tools/gen_lane.py; edit that, not this file.",
        "",
        streams(),
        f".subckt lane {data} ck2c load ck2p ck2n ck4p ck4n ck8p ck8n iref {codes} {trim} rref rcal_enable rcal_high pd padp padn vcc vdd vss",
        "",
        "* SUPPLY GROUPS",
        "* 0 V sources that the lane bench reads, one for each group and supply",
        *ammeters(),
        "",
        "* BIAS",
        "* The bias cell runs from vdd alone and keeps its vcc port only for the common port order.",
        f"xbias iref nbias ndac vcc {rail('vdd', 'bias')} vss bias",
        "",
        "* SERIALISER TO EVEN AND ODD STREAMS",
        f"xser {data} ck2c load ck2p ck2n ck4p ck4n ep en op on nbias {rails('serialiser')} vss serialiser",
        "",
        "* 8 GHZ CLOCK",
        f"xck8 ck8p ck8n c8p c8n nbias {rail('vcc', 'clock8')} vss ckbuf units=30",
        wire("c8p", "clock_8g"),
        wire("c8n", "clock_8g"),
        "",
        "* LATCHES AND AMUXES",
        f"xstreams ep en op on c8p c8n c8p c8n apre_p apre_n amain_p amain_n apost_p apost_n pd nbias {rails('streams')} vss streams",
    ]
    out += pair_wires(("apre", "amain", "apost"), "amux_out", "_")
    out += [
        "",
        "* PREDRIVERS",
        f"xpd_pre apre_p apre_n bpre_p bpre_n pd nbias {rails('predrivers')} vss predriver units=20",
        f"xpd_main amain_p amain_n bmain_p bmain_n vss nbias {rails('predrivers')} vss predriver units=50",
        f"xpd_post apost_p apost_n bpost_p bpost_n pd nbias {rails('predrivers')} vss predriver units=20",
    ]
    out += pair_wires(("bpre", "bmain", "bpost"), "driver_in", "_")
    out += [
        "",
        "* TAP DACS",
        "xdac_pre " + " ".join(f"pre{i}" for i in range(6)) + f" tpre ndac {rail('vdd', 'dacs')} vss tap_dac lsb=0.63492",
        "xdac_main " + " ".join(f"main{i}" for i in range(6)) + f" tmain ndac {rail('vdd', 'dacs')} vss tap_dac lsb=3.1746",
        "xdac_post " + " ".join(f"post{i}" for i in range(6)) + f" tpost ndac {rail('vdd', 'dacs')} vss tap_dac lsb=0.95238",
        wire("tpre", "tail"),
        wire("tmain", "tail"),
        wire("tpost", "tail"),
        "",
        "* LOAD TRIM GATES",
        "* trim0 to trim5 are the logic's code at vdd levels. The translator stays on in short mode,",
        "* because the loads are trimmed in both modes.",
        f"xtrim {trim} {gates} vss {rails('trim')} vss trim_shift",
        *[wire(f"g{i}", "trim_gate") for i in range(6)],
        "",
        "* CALIBRATION REPLICA",
        "* On the loads' own gate lines, so the code that the logic finds on it is the code that they take.",
        "* rcal_enable is low in mission mode, which leaves the replica and its comparator without current.",
        f"xrcal {gates} rref rcal_high rcal_enable nbias {rails('trim')} vss rcal",
        wire("rref", "calibration"),
        wire("rcal_enable", "calibration"),
        wire("rcal_high", "calibration"),
        "",
        "* DRIVER, LOADS AND PADS",
        "* A driver base that rises pulls its own collector down, so the pairs are fed n to p to put a one on padp.",
        "* The driver's outputs are the pad nets.",
        f"xdrv bpre_n bpre_p bmain_n bmain_p bpost_n bpost_p tpre tmain tpost padp padn {rail('vcc', 'driver')} vss driver",
        f"xload_p padp {gates} {rail('vcc', 'driver')} load_trim",
        f"xload_n padn {gates} {rail('vcc', 'driver')} load_trim",
        wire("padp", "out"),
        wire("padn", "out"),
        f"xpad_p padp {rail('vcc', 'driver')} vss pad_esd",
        f"xpad_n padn {rail('vcc', 'driver')} vss pad_esd",
        "",
        ".ends lane",
        "",
    ]
    return "\n".join(out)


def main():
    rows = read_table()
    check_table(rows)
    (ROOT / "lane" / "serialiser.sp").write_text(serialiser(rows))
    (ROOT / "lane" / "lane.sp").write_text(lane(rows))


if __name__ == "__main__":
    main()
