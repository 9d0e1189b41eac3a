"""The model bench: the read path's fits at one corner and the model's swing against the column's transient."""

import json

from regfile.model import equations, simulate

DEFAULT_CODE = equations.DEFAULT_CODE


def path_fits(run, current=None):
    """Simulate the read path's blocks and collect the fits that the bitline model reads.

    current is the column's current table when the caller has taken it
    already, as the margin bench does over the cells' mismatch.
    """
    codes = simulate.readpath(run)
    default = codes[DEFAULT_CODE]
    fit = {
        "corner": run.corner,
        "vdd": run.vdd,
        "temp": run.temp,
        "vref": default["v_ref"],
        "precharge": default["v_pre"],
        "precharge_one": default["v_pre_one"],
        "wordline_rise": default["t_rwl_high"] - default["t_rwl_low"],
        "wordline_fall": [codes[c]["t_rwl_fall"] - codes[c]["t_rwl"] for c in range(8)],
        "wordline_fall_time": default["t_rwl_fall_low"] - default["t_rwl_fall_high"],
        "wordline_peak": [codes[c]["rwl_peak"] for c in range(8)],
        "codes": list(range(8)),
        "sae_delay": [codes[c]["t_sae"] - codes[c]["t_rwl"] for c in range(8)],
        "read_current": current or simulate.read_current(run),
        "capacitance": simulate.capacitance(run),
        "wire": simulate.wires(run),
        "critical": simulate.COLUMN,
    }
    return fit, codes


def swing_check(path, codes):
    """The model's swing at the default code, the column's and the error in % of the column's."""
    model = path["codes"][DEFAULT_CODE]["swing"]
    simulated = codes[DEFAULT_CODE]["v_pre"] - codes[DEFAULT_CODE]["v_zero"]
    if simulated == 0:
        raise simulate.SimulationError(f"the column's bitline did not move by code {DEFAULT_CODE}'s SAE")
    # A column that rose instead of falling must fail the row, not pass it with a negative error
    return model, simulated, 100 * abs(model - simulated) / abs(simulated)


def main():
    run = simulate.Run()
    fit, codes = path_fits(run)
    (run.folder / "fits.json").write_text(json.dumps(fit, indent=1))
    path = equations.read_path(fit)
    (run.folder / "read_path.json").write_text(json.dumps(path, indent=1))
    model, simulated, error = swing_check(path, codes)
    print(f"model_swing_mv = {1000 * model:.2f}")
    print(f"column_swing_mv = {1000 * simulated:.2f}")
    print(f"swing_error_pct = {error:.2f}")


if __name__ == "__main__":
    simulate.command(main, "model")
