"""Verdict and figures of each drawn cell's last signoff run, from its report.json.

python3 runs/drawn_figures.py CELL... > runs/signoff_drawn.csv
"""
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def report_rows(cell, run_dir):
    path = run_dir / cell / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise ValueError(f"cannot read {path}: {err}") from None
    verdict = report.get("verdict")
    if verdict in (None, "PARTIAL") or report.get("not_run"):
        raise ValueError(f"{path}: not a whole run (verdict {verdict}, not run {report.get('not_run')})")
    rows = [(cell, "verdict", verdict)]
    for name, value in report.get("figures", {}).items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: figure {name} is {value!r}")
        rows.append((cell, name, f"{value:.6g}"))
    if not any(name == f"{cell}.area_um2" for _, name, _ in rows):
        raise ValueError(f"{path}: no {cell}.area_um2")
    return rows


def main(argv=None, run_dir=ROOT / "build" / "signoff", out=sys.stdout):
    cells = sys.argv[1:] if argv is None else argv
    if not cells:
        print("drawn_figures: name at least one cell", file=sys.stderr)
        return 2
    try:
        rows = [row for cell in cells for row in report_rows(cell, run_dir)]
    except ValueError as err:
        print(f"drawn_figures: {err}", file=sys.stderr)
        return 1
    out.write("# python3 runs/drawn_figures.py " + " ".join(cells) + ", from build/signoff/CELL/report.json of the "
              "last 'signoff run signoff/CELL.toml' of each drawn cell, on its drawn and extracted layout\n")
    out.write("cell,figure,value\n")
    out.writelines(",".join(row) + "\n" for row in rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
