"""Icarus reset test of the byte logic"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def reset_test(folder):
    """Compile and run the reset test. Returns (unknown output bits after reset, log). Raises when the test
    can't run or prints no count."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))] + [str(ROOT / "logic_tb" / "tb_reset.sv")]
    image = folder / "reset.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "almeye_reset_tb", "-o", str(image), *sources],
                                 capture_output=True, text=True)
    if compile_run.returncode:
        raise RuntimeError(f"iverilog failed: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    (folder / "reset.log").write_text(log)
    if run.returncode:
        raise RuntimeError(f"vvp failed: {log.strip()}")
    before = re.search(r"^reset_unknowns_before = (\d+)$", log, re.M)
    after = re.search(r"^reset_unknowns = (\d+)$", log, re.M)
    if not before or not after:
        raise RuntimeError(f"reset test printed no count: {log.strip()}")
    if int(before.group(1)) == 0:
        raise RuntimeError("the reset test saw no unknown output before reset, so its count can't be trusted")
    return int(after.group(1)), log
