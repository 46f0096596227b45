import argparse
import math
import os
import re
import sys

from measure.figures import MeasureError, parse_number, report, signoff_file

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
T0 = 290.0
FREQ_TOLERANCE = 1e-6
FIGURE_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def read_spectrum(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue

        # header written by wrdata when wr_vecnames is set
        if not rows and fields[0].lower() == "frequency" and len(fields) == 2:
            continue

        if len(fields) != 2:
            raise MeasureError(
                f"{path}:{number}: expected 'frequency value', found {len(fields)} fields")
        freq = parse_number(fields[0], f"{path}:{number}: frequency")
        value = parse_number(fields[1], f"{path}:{number}: noise density")
        if freq <= 0:
            raise MeasureError(f"{path}:{number}: frequency {freq:g} Hz is not positive")
        if value <= 0:
            raise MeasureError(f"{path}:{number}: noise density {value:g} V/rtHz is not positive")
        rows.append((freq, value))

    if not rows:
        raise MeasureError(f"{path}: no noise data")
    return rows


def pick_row(rows, freq, path="input"):
    matches = [value for row_freq, value in rows
               if abs(row_freq - freq) <= FREQ_TOLERANCE * freq]
    if not matches:
        found = ", ".join(f"{row_freq:g}" for row_freq, _ in rows[:5])
        raise MeasureError(f"{path}: no row at {freq:g} Hz (rows at {found} Hz)")
    if len(matches) > 1:
        raise MeasureError(f"{path}: {len(matches)} rows at {freq:g} Hz")
    return matches[0]


def noise_factor(inoise, temp_celsius, rs=50.0):
    """Noise factor with the source referred to 290 K.

    inoise is the input-referred density (V/rtHz) from ngspice .noise, which
    holds the source resistor at the circuit temperature.
    """
    kelvin = temp_celsius + ZERO_CELSIUS
    source = 4 * BOLTZMANN * kelvin * rs
    reference = 4 * BOLTZMANN * T0 * rs
    return 1 + (inoise ** 2 - source) / reference


def noise_figure_db(path, temp_celsius, rs=50.0, freq=2.44e9):
    if not (math.isfinite(temp_celsius) and temp_celsius > -ZERO_CELSIUS):
        raise MeasureError(f"temperature {temp_celsius} C is not a physical temperature")
    if not (math.isfinite(rs) and rs > 0):
        raise MeasureError(f"source resistance {rs} ohm is not positive")
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"frequency {freq} Hz is not positive")

    inoise = pick_row(read_spectrum(path), freq, path)
    factor = noise_factor(inoise, temp_celsius, rs)

    # a factor below 1 means the deck and the options disagree on Rs or temperature
    if factor < 1 - 1e-6:
        raise MeasureError(
            f"{path}: input noise {inoise:g} V/rtHz is below the thermal noise of "
            f"{rs:g} ohm at {temp_celsius:g} C (noise factor {factor:.6f}), "
            "check --rs and --temp against the deck")
    return 10 * math.log10(max(factor, 1.0))


def default_temp():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        raise MeasureError("SIGNOFF_TEMP is not set and no --temp was given")
    return parse_number(text.strip(), "SIGNOFF_TEMP")


def figure_name(text):
    if not FIGURE_NAME.fullmatch(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a figure name (a letter, then letters, digits or _)")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Noise figure from an ngspice input-referred noise spectrum, "
                    "with the source referred to 290 K.")
    parser.add_argument("--file", help="wrdata output (default $SIGNOFF_DIR/noise_in.txt)")
    parser.add_argument("--temp", type=float,
                        help="circuit temperature in Celsius (default $SIGNOFF_TEMP)")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("--freq", type=float, default=2.44e9, help="frequency in Hz")
    parser.add_argument("--name", type=figure_name, default="nf_db", help="name of the printed figure")
    args = parser.parse_args(argv)

    def compute():
        path = args.file if args.file else signoff_file("noise_in.txt")
        temp = args.temp if args.temp is not None else default_temp()
        return {args.name: noise_figure_db(path, temp, args.rs, args.freq)}

    return report("noise_figure", compute)


if __name__ == "__main__":
    sys.exit(main())
