"""S21 and S11 at tt of the wired schematic against the extracted core.

python3 runs/wire_load_gap.py
"""
import subprocess
import sys
from pathlib import Path

import crossings
from k_sweep import SweepError, parse_figures

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = Path("runs/wire_load_gap.txt")
FIGURES = ["s21_db", "s11_db"]


def figures(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    try:
        return parse_figures(result.stdout, "sp", "tt", FIGURES)
    except SweepError as error:
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
        raise SystemExit(f"{' '.join(command)}: {error} (exit {result.returncode}: {tail})") from None


def main():
    # the crossings' configuration carries the wired schematic
    try:
        crossings.write_config(["sp"])
    except crossings.CrossingError as error:
        raise SystemExit(f"wire load gap: {error}") from None
    wired_command = ["signoff", "sim", str(crossings.CONFIG), "sp", "--corner", "tt", "--schematic",
                     "--samples", "0", "--out", "build/wire_load_gap_wired"]
    wired = figures(wired_command)

    extracted_command = ["signoff", "sim", "signoff/ennead_front.toml", "sp", "--corner", "tt",
                         "--samples", "0", "--out", "build/wire_load_gap_extracted"]
    extracted = figures(extracted_command)

    lines = ["# python3 runs/wire_load_gap.py, after python3 -m layout.wire_loads regenerated",
             "# cells/lna_core_wires.spice from the extracted core",
             f"# schematic with wire loads: {' '.join(wired_command)}",
             f"# extracted core: {' '.join(extracted_command)}",
             "figure,schematic_with_wire_loads,extracted,extracted_less_schematic"]
    for name in FIGURES:
        lines.append(f"{name},{wired[name]:.3f},{extracted[name]:.3f},{extracted[name] - wired[name]:+.3f}")
    (ROOT / OUTPUT).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
