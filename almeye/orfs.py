"""ORFS flow settings."""

import re
import subprocess


class FlowVariableError(ValueError):
    pass


def print_command(flow_home, config, work_home, names, extra=()):
    return ["make", "-s", "-C", str(flow_home), f"DESIGN_CONFIG={config}", f"WORK_HOME={work_home}", *extra,
            *(f"print-{name}" for name in names)]


def parse_variables(text, names, defined=False):
    """Values of `make print-NAME` lines, split into words.

    A name that the flow did not print fails, and with `defined` so does an empty value.
    """
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+): ?(.*)$", line)
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2).split()
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowVariableError("the flow printed no value for " + ", ".join(missing))
    empty = [name for name in names if not values[name]]
    if defined and empty:
        raise FlowVariableError("the flow does not define " + ", ".join(empty))
    return values


def read_variables(flow_home, config, work_home, names, extra=(), defined=False):
    """The flow's own values of the named variables for one design config."""
    command = print_command(flow_home, config, work_home, names, extra)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        raise FlowVariableError(f"make print in the flow stopped with {result.returncode}: "
                                f"{result.stderr.strip()[-500:]}")
    return parse_variables(result.stdout, names, defined)
