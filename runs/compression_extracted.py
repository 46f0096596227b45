"""Compression sweep of the extracted core at tt, recorded with its failures.

python3 runs/compression_extracted.py
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/compression_extracted")
OUTPUT = Path("runs/compression_extracted.txt")
INCLUDES = ["cells/lna.spice", "benches/supplies.spice", "cells/lna_top.spice"]


def extracted_deck(text):
    """The schematic sweep's deck on the composed top level of the core, which signoff replaces by its extraction."""
    corner, wired = ".include corner.spice\n", ".include wired.spice\n"
    if text.count(corner) != 1 or text.count(wired) != 1:
        raise SystemExit("benches/compression.spice no longer has the two includes this script rewrites")
    text = text.replace(corner, "").replace(wired, "".join(f".include $ROOT/{name}\n" for name in INCLUDES))
    if "wired" in text:
        raise SystemExit("benches/compression.spice names the wired schematic outside its include")
    return text


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    deck = WORK / "compression.spice"
    deck.write_text(extracted_deck((ROOT / "benches/compression.spice").read_text()))
    config = WORK / "config.toml"
    config.write_text("\n".join([
        'include = "signoff/ennead_front.limits.toml"', "",
        "[[cell]]", 'name = "lna_core"', 'schematic = "cells/lna_core.spice"',
        'layout = "build/gds/lna_core.gds"', 'bench = "compression"',
        'reason = "an rf amplifier with no logic"', "",
        "[spice]", 'options = "reltol=1e-4"', "",
        "[[bench]]", 'name = "compression"', f'deck = "{deck}"', 'post = "python3 -m measure.compression"', ""]))

    command = ["signoff", "sim", str(config), "compression", "--corner", "tt", "--samples", "0",
               "--out", str(WORK / "run")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [f"# python3 runs/compression_extracted.py, which ran: {' '.join(command)}",
             "# extracted core (build/gds/lna_core.gds through signoff's extraction) at tt,",
             "# the compression deck of the schematic sweep on the core's top level in place of the wired one",
             f"# exit status {result.returncode}"]
    lines += (result.stdout + result.stderr).strip().splitlines()
    (ROOT / OUTPUT).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    measured = any(line.startswith("compression tt:") and "p1db_dbm=" in line for line in lines)
    return 0 if result.returncode == 0 and measured else 1


if __name__ == "__main__":
    sys.exit(main())
