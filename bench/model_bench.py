"""Model bench: block runs at the corner, then the real-number model over input level."""

import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import runner  # noqa: E402
import simulate  # noqa: E402

CORE_POST = ["bench/core_post.py", "--start", "8", "--pattern", "8"]
NOISE_POST = ["bench/noise_post.py"]


def block_runs(mode, folder, noise=None):
    """The block figures one mode of the model needs, each run in its own folder."""
    rate = simulate.MODES[mode]["rate"]
    blocks = runner.run_deck(os.path.join(HERE, "model_blocks.sp"), os.path.join(folder, f"blocks_{mode}"),
                             {"rate": rate})
    core = runner.run_deck(os.path.join(HERE, "core.sp"), os.path.join(folder, f"core_{mode}"),
                           {"eld": 0.5, "rate": rate}, post=CORE_POST, may_fail=("et", "ct"))
    if noise is None:
        noise = runner.run_deck(os.path.join(HERE, "noise.sp"), os.path.join(folder, "noise"), post=NOISE_POST)
    return blocks, core, noise


def mode_parameters(mode, folder, noise=None):
    blocks, core, noise = block_runs(mode, folder, noise)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    return simulate.block_parameters(mode, blocks, core, noise, vdd), noise


def print_parameters(mode, params):
    print(f"{mode}_r_in_kohm = {params['R_IN'] / 1e3:.4f}")
    print(f"{mode}_c1_pf = {params['C1'] * 1e12:.4f}")
    print(f"{mode}_opamp1_gbw_mhz = {params['GBW_1'] / 1e6:.2f}")
    print(f"{mode}_opamp2_gbw_mhz = {params['GBW_2'] / 1e6:.2f}")
    print(f"{mode}_opamp1_slew_v_us = {params['SLEW_1'] / 1e6:.2f}")
    print(f"{mode}_opamp2_slew_v_us = {params['SLEW_2'] / 1e6:.2f}")
    print(f"{mode}_cc1_pf = {params['CC1'] * 1e12:.4f}")
    print(f"{mode}_cc2_pf = {params['CC2'] * 1e12:.4f}")
    print(f"{mode}_i_dac1_ua = {params['I_DAC1'] * 5e5:.4f}")
    for name in simulate.GAINS + simulate.LATES:
        print(f"{mode}_{name.lower()} = {params[name]:.4f}")
    print(f"{mode}_noise_nv_rthz = {params['NOISE_DENSITY'] ** 0.5 * 1e9:.2f}")


def main():
    try:
        env = runner.environment()
        folder = env["dir"]
        noise = None
        with open(os.path.join(folder, "sndr.csv"), "w") as table:
            table.write("mode,level_dbfs,sndr_db,x1_peak_v,x2_peak_v\n")
            for mode in ("fast", "slow"):
                params, noise = mode_parameters(mode, folder, noise)
                print_parameters(mode, params)
                with open(os.path.join(folder, f"params_{mode}.json"), "w") as handle:
                    json.dump(params, handle, indent=1)
                model = simulate.compile_model(os.path.join(folder, f"model_{mode}"), params)
                sweep = simulate.sndr_sweep(model, os.path.join(folder, f"model_{mode}"), mode)
                for level, sndr, peak1, peak2 in sweep:
                    table.write(f"{mode},{level},{sndr:.3f},{peak1:.4f},{peak2:.4f}\n")
                level, sndr = max(((level, sndr) for level, sndr, _, _ in sweep), key=lambda item: item[1])
                print(f"sndr_{mode}_db = {sndr:.3f}")
                print(f"sndr_{mode}_peak_level_dbfs = {level:g}")
    except (runner.RunError, simulate.ModelError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
