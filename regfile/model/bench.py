"""The model's command bench: block simulations at one corner, the fit, the model and its check."""

import json
import sys

from regfile.model import equations, simulate

DEFAULT_CODE = 4


def fit_data(run):
    """Simulate the read path's blocks and collect the fit data that the model reads."""
    codes = simulate.readpath(run)
    sigmas = simulate.device_sigmas(run)
    latch = simulate.offset(run, sigmas)
    default = codes[DEFAULT_CODE]
    fit = {
        "corner": run.corner,
        "vdd": run.vdd,
        "temp": run.temp,
        "vref": default["v_ref"],
        "precharge": default["v_pre"],
        "precharge_one": default["v_pre_one"],
        "wordline_rise": default["t_rwl_high"] - default["t_rwl_low"],
        "codes": list(range(8)),
        "sae_delay": [codes[c]["t_sae"] - codes[c]["t_rwl"] for c in range(8)],
        "read_current": simulate.read_current(run),
        "capacitance": simulate.capacitance(run),
        "wire": simulate.wires(run),
        "critical": simulate.COLUMN,
        "offset": {"mean": latch["mean"], "sigma": latch["sigma"]},
        "noise_rms": simulate.noise(run),
        "cell_sigma_rel": simulate.cell_sigma(run),
    }
    return fit, codes, latch


def main():
    run = simulate.Run()
    fit, codes, latch = fit_data(run)
    (run.folder / "fits.json").write_text(json.dumps(fit, indent=1))
    result = equations.evaluate(fit)
    (run.folder / "model.json").write_text(json.dumps(result, indent=1))

    # Model against the column's own transient at the default code
    simulated = codes[DEFAULT_CODE]["v_pre"] - codes[DEFAULT_CODE]["v_zero"]
    entry = result["codes"][DEFAULT_CODE]
    # A column that rose instead of falling must fail the row, not pass it with a negative error
    error = 100 * abs(entry["swing"] - simulated) / abs(simulated)
    print(f"model_swing_mv = {1000 * entry['swing']:.2f}")
    print(f"column_swing_mv = {1000 * simulated:.2f}")
    print(f"swing_error_pct = {error:.2f}")

    # Read decisions of the transient, each code
    wrong = sum((codes[c]["q_zero"] > run.vdd / 2) + (codes[c]["q_one"] < run.vdd / 2) for c in range(8))
    print(f"column_read_errors = {wrong}")

    # Latch offset and noise, estimates
    print(f"offset_mean_mv = {1000 * latch['mean']:.2f}")
    print(f"offset_sigma_mv = {1000 * latch['sigma']:.2f}")
    print(f"noise_mv = {1000 * fit['noise_rms']:.3f}")
    print(f"cell_sigma_pct = {100 * fit['cell_sigma_rel']:.2f}")

    # Margin and error rate against code
    for item in result["codes"]:
        print(f"margin_code{item['code']}_mv = {1000 * item['least_margin']:.1f}")
    print(f"read_margin_mv = {1000 * entry['least_margin']:.1f}")
    print(f"margin_less_mean_mv = {1000 * entry['conservative_margin']:.1f}")
    print(f"log10_ber = {entry['log10_ber_array']:.2f}")

    # Trim scan: the fastest passing code and its guard step, 99 when none exists
    code = result["trim_code"]
    print(f"trim_code = {99 if code is None else code}")


if __name__ == "__main__":
    try:
        main()
    except (simulate.SimulationError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
