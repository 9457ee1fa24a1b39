"""Training of all eight DQ by the byte logic on the link model"""

from pathlib import Path

from logic_tb.codes import DQS, SLICES
from logic_tb.runner import build, run_group


def train(params_path, folder, seed=1):
    """Train the byte logic from reset on the model built from a parameters file ("ideal" for the analytic
    parameters). Returns the flag (None when training ended without one), training_us from reset release to
    done (None with a flag), the codes of every DQ and slice, and the trace of steps as (time_us, step).
    Raises RuntimeError when the simulation fails."""
    params = str(params_path) if str(params_path) == "ideal" else str(Path(params_path).resolve())
    case = {"name": "train", "params": params, "seed": int(seed), "delay_ps": [0.0] * DQS,
            "offset_mv": [[0.0] * SLICES for _ in range(DQS)], "skew_ps": [[0.0] * SLICES for _ in range(DQS)],
            "max_core_cycles": 12000}
    build(folder)
    result = run_group(folder, "train_run", [case])[0]
    if "error" in result:
        raise RuntimeError(f"training simulation failed: {result['error']}")
    flag = result["flag"]
    return {"flag": flag, "training_us": None if flag else result["training_us"], "codes": result["codes"],
            "trace": [tuple(item) for item in result["trace"]]}
