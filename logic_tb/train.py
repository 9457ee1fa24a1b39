"""Training of all eight DQ by the byte logic on the link model"""

from pathlib import Path

from logic_tb.codes import DQS, SLICES
from logic_tb.runner import build, run_group

CODE_COLUMNS = ("time_us", "step", "dq", "pi", "dac0", "dac1", "dac2", "dac3", "trim0", "trim1", "trim2", "trim3")


def parameters_name(path):
    return str(path) if str(path) == "ideal" else str(Path(path).resolve())


def train(params_path, folder, seed=1, code_trace=False):
    """Train the byte logic from reset on the model built from a parameters file ("ideal" for the analytic
    parameters), or from a list of eight files, one for each DQ. Returns the flag (None when training ended
    without one), training_us from reset release to done (None with a flag), the codes of every DQ and slice,
    the model's worst offset (mV) and skew (ps) of every DQ at those codes where training ended with no flag,
    the trace of steps as (time_us, step), and DQ 0's enables (odt_en, tx_en, cal_en) after training in read
    mode and in write mode once CTRL.write is set (None with a flag). With code_trace, it also returns the rows of
    CODE_COLUMNS that every DQ's codes took from reset release to the end of training, a row wherever a DQ's codes
    moved and a row for every DQ at each step boundary. Raises RuntimeError when the simulation fails."""
    if isinstance(params_path, (list, tuple)):
        if len(params_path) != DQS:
            raise ValueError(f"training takes one parameters file or {DQS}, not {len(params_path)}")
        params = [parameters_name(path) for path in params_path]
    else:
        params = parameters_name(params_path)
    case = {"name": "train", "params": params, "seed": int(seed), "delay_ps": [0.0] * DQS,
            "offset_mv": [[0.0] * SLICES for _ in range(DQS)], "skew_ps": [[0.0] * SLICES for _ in range(DQS)],
            "max_core_cycles": 12000, "turnaround": True, "code_trace": bool(code_trace)}
    build(folder)
    result = run_group(folder, "train_run", [case])[0]
    if "error" in result:
        raise RuntimeError(f"training simulation failed: {result['error']}")
    flag = result["flag"]
    turnaround = result.get("turnaround")
    enables = None if flag or not turnaround else {mode: turnaround.get(mode) for mode in ("read", "write")}
    trained = {"flag": flag, "training_us": None if flag else result["training_us"], "codes": result["codes"],
               "offset_after_mv": result.get("offset_after_mv"), "skew_after_ps": result.get("skew_after_ps"),
               "trace": [tuple(item) for item in result["trace"]], "enables": enables}
    if code_trace:
        rows = result.get("code_trace")
        if not rows or any(len(row) != len(CODE_COLUMNS) for row in rows):
            raise RuntimeError(f"the training simulation returned no code trace of {len(CODE_COLUMNS)} columns")
        trained["code_trace"] = [tuple(row) for row in rows]
    return trained
