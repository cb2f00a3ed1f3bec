import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

failures = 0


def report(passed, name, detail):
    global failures
    failures += not passed
    print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")


# A stand-in for ngspice that always fails, so that a script which went on without the kit stops at
# its first simulation and writes no table.
FAKE = "#!/bin/sh\necho 'stand-in ngspice: no simulation here'\nexit 1\n"


def run(script, folder, root=None):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    environment["PATH"] = f"{folder}:{environment['PATH']}"
    if root is not None:
        environment["PDK_ROOT"] = root
    done = subprocess.run([sys.executable, script], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    return done.returncode, done.stdout, done.stderr.strip()


with tempfile.TemporaryDirectory() as work:
    folder = Path(work)
    (folder / "ngspice").write_text(FAKE)
    (folder / "ngspice").chmod(0o755)
    table = ROOT / "doc" / "ft_table.tsv"
    before = table.read_bytes() if table.is_file() else None

    # NO KIT, NO RUN
    for script, name in (("tests/phase/check_retime.py", "check_retime"), ("tools/ft_table.py", "ft_table")):
        status, output, error = run(script, folder)
        report(status != 0 and "PDK_ROOT is not set" in error and "PASS" not in output, f"{name}_without_pdk_root",
               f"status {status}, {error.splitlines()[-1:] if error else 'no message'}")

    status, output, error = run("tools/ft_table.py", folder, str(folder / "no-kit"))
    report(status != 0 and "no-kit/ihp-sg13g2/libs.tech/ngspice is missing" in error, "ft_table_kit_missing",
           f"status {status}, {error.splitlines()[-1:] if error else 'no message'}")

    after = table.read_bytes() if table.is_file() else None
    report(after == before, "ft_table_untouched", "doc/ft_table.tsv is left as it was")

sys.exit(1 if failures else 0)
