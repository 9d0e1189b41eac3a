"""Text tables of the read-margin model: margins and read errors against trim code, and the 256-bit scan."""

import argparse
import math
import sys

from regfile.model import equations

FLOOR = -300


def format_rate(log10_rate):
    """A rate from its log10, as 1.3e-45, or < 1e-300 below that."""
    if not log10_rate >= FLOOR:
        return f"< 1e{FLOOR}"
    exponent = math.floor(log10_rate)
    mantissa = 10 ** (log10_rate - exponent)
    if round(mantissa, 1) >= 10:
        mantissa /= 10
        exponent += 1
    return f"{mantissa:.1f}e{exponent:+03d}"


def _millivolts(volts):
    return f"{volts * 1e3:.1f}"


def _picoseconds(seconds):
    return f"{seconds * 1e12:.1f}"


def _table(headers, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    lines = ["  ".join(str(cell).rjust(width) for cell, width in zip(line, widths))
             for line in [headers] + rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def chosen_code(result):
    """The trim scan's code, or None when no code has the margin with a guard step left."""
    return equations.trim_scan([entry["least_margin"] for entry in result["codes"]])


def heading(result):
    line = result["delay_line"]
    if result["cell_draw_seed"] is None:
        draw = "as the fit data gives them"
    else:
        draw = f"drawn with seed {result['cell_draw_seed']}"
    samples = f" of {result['offset_samples']} samples" if result["offset_samples"] else ""
    text = [
        f"Corner {result['corner']}, {result['vdd']:g} V, {result['temp']:g} C",
        "",
        f"VREF is {result['vref']:.4f} V and the bitline starts at {result['precharge']:.4f} V. "
        f"The model was fitted on column {result['critical']}.",
        f"The replica fits t_sae = {_picoseconds(line['intercept'])} ps + "
        f"{_picoseconds(line['slope'])} ps a code, with its worst residual "
        f"{line['worst_residual'] * 1e12:+.2f} ps at code {line['worst_code']}. "
        "SAE fires at the fitted time.",
        f"The latch offset{samples} has a mean of {_millivolts(result['offset_mean'])} mV and a sigma of "
        f"{_millivolts(result['offset_sigma'])} mV, and the noise is {_millivolts(result['noise_rms'])} mV rms.",
        f"Each bit has its own threshold shifts of RA and RD, {draw} from the read devices' sigma of "
        f"{_millivolts(result['read_sigma']['ra'])} and {_millivolts(result['read_sigma']['rd'])} mV.",
    ]
    if result["precharge"] > result["current_top"]:
        text.append(f"The read current above {result['current_top']:.4f} V, the top of its table, "
                    "is held at its last value.")
    return "\n".join(text)


def margin_table(result):
    """Margins, failing bits and read errors against the eight trim codes."""
    headers = ["Code", "t_sae fit ps", "t_sae sim ps", "Swing mV", "d0 mV", "d1 mV", "Margin mV",
               "d0 sigma mV", "Weakest bit mV", "Less mean mV", "Row", "Column", "RA mV", "RD mV",
               "Failing bits", "Read error", "Word error"]
    rows = []
    for entry in result["codes"]:
        rows.append([
            entry["code"],
            _picoseconds(entry["t_sae_fit"]),
            _picoseconds(entry["t_sae_sim"]),
            _millivolts(entry["swing"]),
            _millivolts(entry["d0"]),
            _millivolts(entry["d1"]),
            _millivolts(entry["margin"]),
            _millivolts(entry["spread"]),
            _millivolts(entry["least_margin"]),
            _millivolts(entry["least_margin_less_mean"]),
            entry["least_margin_row"],
            entry["least_margin_column"],
            _millivolts(entry["least_margin_shift"][0]),
            _millivolts(entry["least_margin_shift"][1]),
            entry["failing_bits"],
            format_rate(entry["log10_read_error"]),
            format_rate(entry["log10_word_error"]),
        ])
    limit = _millivolts(equations.MARGIN_LIMIT)
    notes = (f"Swing, distances and the margin are those of a nominal cell in column {result['critical']}, "
             "and d0 sigma is the spread of its stored 0's distance over the cell's mismatch. "
             "The weakest bit's margin is the smallest over the 256 bits, then less the mean offset's "
             "magnitude, with its row, column and the threshold shifts of its RA and RD. Failing bits have "
             f"less than {limit} mV of margin, for this one draw of the cells. The read error is the chance "
             f"that a read of a random cell in column {result['critical']} errs, over the cell's mismatch, "
             "the latch's offset and its noise, and the word error the same for any bit of a 16-bit word.")
    return _table(headers, rows) + "\n\n" + notes


def bit_scan(result):
    """The 256 bits at the default code, weakest first."""
    headers = ["Rank", "Row", "Column", "RA mV", "RD mV", "d0 mV", "d1 mV", "Distance mV", "Margin mV",
               "Read error"]
    rows = [[rank, bit["row"], bit["column"], _millivolts(bit["shift"][0]), _millivolts(bit["shift"][1]),
             _millivolts(bit["d0"]),
             _millivolts(bit["d1"]), _millivolts(bit["distance"]), _millivolts(bit["margin"]),
             format_rate(bit["log10_error"])]
            for rank, bit in enumerate(result["bits"], start=1)]
    return (f"The 256 bits at code {result['default_code']}, weakest first\n\n"
            + _table(headers, rows))


def trim_line(result):
    code = chosen_code(result)
    limit = _millivolts(equations.MARGIN_LIMIT)
    if code is None:
        return (f"The trim scan finds no code. No code has {limit} mV of read margin in every bit "
                f"with {equations.GUARD_STEPS} guard step left.")
    return (f"The trim scan chooses code {code}, the fastest code with {limit} mV of read margin "
            f"in every bit plus {equations.GUARD_STEPS} guard step.")


def corner_report(result):
    """Every table of one corner as text."""
    return "\n\n".join([heading(result), margin_table(result), trim_line(result),
                        bit_scan(result)]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fits", nargs="+", help="fit data of one corner, a JSON file")
    args = parser.parse_args(argv)
    failed = 0
    for index, path in enumerate(args.fits):
        try:
            result = equations.evaluate(path)
        except (OSError, ValueError) as error:
            message = str(error)
            print(message if path in message else f"{path}: {message}", file=sys.stderr)
            failed += 1
            continue
        if index:
            sys.stdout.write("\n")
        sys.stdout.write(f"{path}\n\n" + corner_report(result))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
