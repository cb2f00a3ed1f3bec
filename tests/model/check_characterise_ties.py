import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "characterise.sh"

failures = 0


def report(passed, name, detail):
    global failures
    failures += not passed
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")


def function(text, name):
    match = re.search(rf"^{name}\(\) \{{\n.*?^\}}\n", text, re.S | re.M)
    return match.group(0) if match else ""


def ties(body, bus, value):
    run = subprocess.run(["bash", "-c", f'{body}\ncode_ties "$1" "$2"', "ties", bus, value],
                         capture_output=True, text=True)
    return run.returncode, run.stdout


def expected(bus, levels):
    return "".join(f"rtie_{bus}{bit} code_{level} {bus}{bit} 10\n" for bit, level in enumerate(levels))


text = SCRIPT.read_text()
body = function(text, "code_ties")
report(bool(body), "characterise_ties_found", "code_ties in benches/characterise.sh")

# KNOWN CODES
# 42 and 21 are each other's bit reversal, so a reversed bit order swaps them.
cases = [
    ("pre", "42", ["low", "high", "low", "high", "low", "high"]),
    ("post", "21", ["high", "low", "high", "low", "high", "low"]),
    ("main", "1", ["high", "low", "low", "low", "low", "low"]),
    ("trim", "32", ["low", "low", "low", "low", "low", "high"]),
    ("main", "0", ["low"] * 6),
    ("main", "63", ["high"] * 6),
]
for bus, value, levels in cases:
    status, output = ties(body, bus, value)
    report(status == 0 and output == expected(bus, levels), f"characterise_ties_{bus}_{value}",
           f"status {status}, output {output!r}")

# GARBLED CODES
for value in ["64", "x", "", "-1", "07", "4 2"]:
    status, output = ties(body, "pre", value)
    report(status != 0 and output == "", f"characterise_ties_refuses_{value or 'empty'}".replace(" ", "_"),
           f"status {status}, output {output!r}")

# CHAIN
# Every static pin of the chain hangs on the two tie cells, and no kit buffer is left there.
chain = function(text, "chain")
report("xtiehi code_high vddb 0 sg13g2_tiehi" in chain and "xtielo code_low vddb 0 sg13g2_tielo" in chain
       and "rtie_pd code_low pd 10" in chain and "sg13g2_buf_2" not in chain
       and chain.count("$(code_ties ") == 4, "characterise_chain_tied", "tie cells, pd and four codes in chain")

raise SystemExit(1 if failures else 0)
