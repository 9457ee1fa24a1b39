#!/usr/bin/env python3
"""Parameters of the link model for the logic bench"""

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import parameters  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=None, help="mismatch seed, none by default")
    parser.add_argument("--folder", default=None, help="run folder, build/model_params/CORNER by default")
    parser.add_argument("--out", default=str(ROOT / "tests/cases/model_params_tt.json"))
    args = parser.parse_args()
    os.environ["CORNER"] = args.corner

    # run the block runs at the corner
    folder = Path(args.folder) if args.folder else ROOT / "build/model_params" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    print(f"model_params: block runs at {args.corner} in {folder}", flush=True)
    found, _ = parameters(folder, args.corner, args.seed)

    # mark the copy as generated
    seed = "" if args.seed is None else f" --seed {args.seed}"
    found.notes["generated_by"] = f"python3 tools/model_params.py --corner {args.corner}{seed} (make model-params)"
    found.save(args.out)
    json.loads(Path(args.out).read_text())
    print(f"model_params: wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
