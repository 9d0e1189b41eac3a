"""The margin bench: the read path's fits, the offset row's samples, margins against code, the bit scan and the trim."""

import json
import statistics

from regfile.model import bench, equations, fits, simulate

WEAKEST_SHOWN = 8


def fit_data(run):
    """The model bench's fits with the latch's and the cells'.

    They add the offset row's samples, the noise, the read devices'
    threshold sigma and the bitlines of the spread bench's sampled cells.
    """
    sigma = simulate.read_sigma(run)
    # The current tables reach as far as the grid of shifts on which the model takes a cell
    widest = max(sigma["ra"], sigma["rd"])
    current = simulate.read_current(run, reach=(0.5 - equations.SHIFT_GRID[0]) * widest,
                                    below=(0.5 + equations.SHIFT_GRID[-1]) * sigma["rd"])
    fit, codes = bench.path_fits(run, current)
    fit["read_sigma"] = sigma
    fit["spread_samples_v"] = simulate.cell_spread(run, codes[equations.DEFAULT_CODE], fit["capacitance"])
    fit["noise_rms"] = simulate.noise(run)
    samples = simulate.offset_samples(run)
    mean, sigma = fits.offset_statistics(samples)
    fit["offset"] = {"samples_mv": samples, "mean": mean / 1000, "sigma": sigma / 1000}
    return fit, codes


def spread_lines(distances, model_mean, model_sigma):
    """The sampled cells' distances beside the model's mean and sigma for the same bit, as figures.

    The error is the model's sigma against the samples', in % of theirs.
    """
    if len(distances) < 2:
        raise ValueError(f"the spread needs at least two samples, not {len(distances)}")
    mean, sigma = statistics.fmean(distances), statistics.stdev(distances)
    if not sigma > 0:
        raise ValueError(f"the sampled distances have a sigma of {sigma}")
    return [f"spread_samples = {len(distances)}",
            f"spread_mean_mv = {1000 * mean:.1f}",
            f"spread_sigma_mv = {1000 * sigma:.2f}",
            f"spread_least_mv = {1000 * min(distances):.1f}",
            f"model_spread_mean_mv = {1000 * model_mean:.1f}",
            f"model_spread_sigma_mv = {1000 * model_sigma:.2f}",
            f"spread_error_pct = {100 * abs(model_sigma - sigma) / sigma:.2f}"]


def weakest_lines(result, count=WEAKEST_SHOWN):
    """The weakest bits at the default code as text lines, with no figure for signoff to read."""
    lines = [f"Weakest bits at code {result['default_code']}: rank, row, column, threshold shifts of RA "
             "and RD, d0, d1 and margin in mV"]
    for rank, bit in enumerate(result["bits"][:count], start=1):
        ra, rd = (1000 * shift for shift in bit["shift"])
        lines.append(f"  {rank:2d}  row {bit['row']:2d}  column {bit['column']:2d}  RA {ra:+.1f}  RD {rd:+.1f}"
                     f"  d0 {1000 * bit['d0']:.1f}  d1 {1000 * bit['d1']:.1f}  margin {1000 * bit['margin']:.1f}")
    return lines


def main():
    run = simulate.Run()
    fit, codes = fit_data(run)
    (run.folder / "fits.json").write_text(json.dumps(fit, indent=1))
    result = equations.evaluate(fit)
    (run.folder / "model.json").write_text(json.dumps(result, indent=1))

    # Latch offset from the offset row's samples, noise and cell mismatch
    print(f"offset_samples = {len(fit['offset']['samples_mv'])}")
    print(f"offset_mean_mv = {1000 * result['offset_mean']:.6f}")
    print(f"offset_sigma_mv = {1000 * result['offset_sigma']:.6f}")
    print(f"noise_mv = {1000 * result['noise_rms']:.3f}")
    print(f"read_sigma_ra_mv = {1000 * result['read_sigma']['ra']:.2f}")
    print(f"read_sigma_rd_mv = {1000 * result['read_sigma']['rd']:.2f}")

    # The sampled cells' distance against the model's for the same bit
    read = codes[equations.DEFAULT_CODE]
    entry = result["codes"][equations.DEFAULT_CODE]
    print(f"spread_column_d0_mv = {1000 * (read['v_ref'] - read['v_zero']):.1f}")
    distances = [read["v_ref"] - v for v in fit["spread_samples_v"]]
    print("\n".join(spread_lines(distances, entry["spread_mean"], entry["spread"])))

    # The latches' decisions in the transient, each code
    wrong = sum((codes[c]["decision_zero"] > 0) + (codes[c]["decision_one"] < 0) for c in range(8))
    print(f"column_read_errors = {wrong}")

    # Weakest bit's margin and the failing bits against code
    for entry in result["codes"]:
        print(f"margin_code{entry['code']}_mv = {1000 * entry['least_margin']:.1f}")
    for entry in result["codes"]:
        print(f"failing_bits_code{entry['code']} = {entry['failing_bits']}")

    # The default code
    entry = result["codes"][result["default_code"]]
    print(f"read_margin_mv = {1000 * entry['least_margin']:.1f}")
    print(f"margin_less_mean_mv = {1000 * entry['least_margin_less_mean']:.1f}")
    print(f"nominal_margin_mv = {1000 * entry['margin']:.1f}")
    print(f"fail_fraction = {entry['fail_fraction']:.4f}")
    print(f"log10_zero_error = {entry['log10_zero_error']:.2f}")
    print(f"log10_read_error = {entry['log10_read_error']:.2f}")
    print(f"log10_word_error = {entry['log10_word_error']:.2f}")
    print("\n".join(weakest_lines(result)))

    # Trim scan: the fastest passing code and its guard step, 99 when none exists
    code = result["trim_code"]
    print(f"trim_code = {99 if code is None else code}")


if __name__ == "__main__":
    simulate.command(main, "margin")
