"""Eye map of one slice from the byte logic's eye-scan engine"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from logic_tb.codes import DQS, SLICES  # noqa: E402
from logic_tb.params_file import PARAMS_FILE, load_block_parameters  # noqa: E402
from logic_tb.runner import build, run_group  # noqa: E402

SCAN_REACH = 8


def map_lines(eye_map):
    """The map as text: one row a DAC offset, one column a PI offset, errors in count_words words."""
    pi_offsets = eye_map["pi_offsets"]
    lines = ["DAC \\ PI " + " ".join(f"{offset:+4d}" for offset in pi_offsets)]
    for dac_offset, row in zip(eye_map["dac_offsets"], eye_map["errors"]):
        if len(row) != len(pi_offsets):
            raise ValueError(f"row of DAC offset {dac_offset} has {len(row)} points, not {len(pi_offsets)}")
        lines.append(f"{dac_offset:+8d} " + " ".join(f"{count:4d}" for count in row))
    return lines


def map_case(params, dq, slice_index, dac_step):
    """The bench case that trains the byte and maps one slice over PI offsets within +-SCAN_REACH."""
    return {"name": "eye_map", "params": str(params), "seed": 1, "delay_ps": [0.0] * DQS,
            "offset_mv": [[0.0] * SLICES for _ in range(DQS)], "skew_ps": [[0.0] * SLICES for _ in range(DQS)],
            "max_core_cycles": 12000,
            "eye_map": {"dq": dq, "slice_index": slice_index, "pi_offsets": list(range(-SCAN_REACH, SCAN_REACH + 1)),
                        "dac_offsets": list(range(-16, 16, dac_step))}}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dq", type=int, default=0, choices=range(DQS))
    parser.add_argument("--slice", type=int, default=0, choices=range(SLICES))
    parser.add_argument("--dac-step", type=int, default=4, choices=(1, 2, 4, 8))
    parser.add_argument("--folder", default=str(ROOT / "build" / "scan"))
    arguments = parser.parse_args()

    # take the block runs' parameters, and stop on a missing or garbled file
    try:
        load_block_parameters(PARAMS_FILE)
    except ValueError as error:
        print(f"eye scan: the model can't be loaded: {error}")
        return 1
    params = str(PARAMS_FILE)
    print(f"eye scan: training the byte on the model ({params}), then DQ {arguments.dq} slice {arguments.slice}")
    case = map_case(params, arguments.dq, arguments.slice, arguments.dac_step)
    build(arguments.folder)
    result = run_group(arguments.folder, "run", [case])[0]
    if "error" in result or result["flag"] is not None or "eye_map" not in result:
        print(f"eye scan failed: {result.get('error') or result.get('flag')}")
        return 1
    print(f"PRBS7 errors of DQ {arguments.dq} slice {arguments.slice} in 16 words (128 decisions) a point, "
          "against PI and DAC code offsets from the trained codes, on the link model")
    for line in map_lines(result["eye_map"]):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
