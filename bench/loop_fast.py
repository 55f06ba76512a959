"""Whole modulator on transistors, fast mode, and the model beside it at the same corner."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import runner  # noqa: E402
import simulate  # noqa: E402
from model_bench import mode_parameters  # noqa: E402

LEVEL = 0.25
# The model's mean is taken over a long record, so that the gap is the
# transistor loop's own 256-cycle window error and any true difference.
MODEL_CYCLES = 4096


def main():
    try:
        env = runner.environment()
        folder = env["dir"]
        loop = runner.run_deck(os.path.join(HERE, "loop_fast.sp"), os.path.join(folder, "loop"),
                               may_fail=("et", "ct"))
        for name in ("bit_mean", "int1_peak", "int2_peak", "power_mw", "eld_frac", "change_share"):
            if name not in loop:
                raise runner.RunError(f"the loop deck printed no {name}")
            print(f"{name} = {loop[name]:.6g}")

        params, _ = mode_parameters("fast", folder)
        model = simulate.compile_model(os.path.join(folder, "model"), params)
        _, figures = simulate.run(model, os.path.join(folder, "model"), "dc", level=LEVEL,
                                  cycles=MODEL_CYCLES, settle=256)
        print(f"model_bit_mean = {figures['bit_mean']:.6g}")
        print(f"model_change_share = {figures['change_share']:.6g}")
        print(f"model_int1_peak = {figures['x1_peak_v']:.6g}")
        print(f"model_int2_peak = {figures['x2_peak_v']:.6g}")
        print(f"mean_gap = {abs(figures['bit_mean'] - loop['bit_mean']):.6g}")
    except (runner.RunError, simulate.ModelError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
