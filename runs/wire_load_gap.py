"""S21 and S11 at tt of the wired schematic against the extracted core.

python3 runs/wire_load_gap.py
"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = Path("runs/wire_load_gap.txt")
FIGURES = ("s21_db", "s11_db")


def figures(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    line = next((line for line in result.stdout.splitlines() if line.startswith("sp tt:")), "")
    values = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", line))
    missing = [name for name in FIGURES if name not in values]
    if result.returncode != 0 or missing:
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
        raise SystemExit(f"{' '.join(command)} gave no {', '.join(missing) or 'clean exit'}: {tail}")
    return {name: float(values[name]) for name in FIGURES}


def main():
    wired_command = ["python3", "runs/crossings.py", "--benches", "sp", "--corners", "tt",
                     "--output", "build/wire_load_gap_wired.csv"]
    result = subprocess.run(wired_command, cwd=ROOT, capture_output=True, text=True)
    rows = [line.split(",") for line in (ROOT / "build/wire_load_gap_wired.csv").read_text().splitlines()
            if line.startswith("tt,") and ",sp,figure," in line]
    wired = {row[9]: float(row[10]) for row in rows if row[9] in FIGURES}
    if result.returncode != 0 or len(wired) != len(FIGURES):
        raise SystemExit(f"{' '.join(wired_command)} failed: {result.stderr.strip()}")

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
