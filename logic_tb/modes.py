"""Line modes of the byte logic"""

# (odt_en, tx_en, cal_en) of each row of the Modes table, and all low between them
ROWS = {"read": (1, 0, 0), "write": (0, 1, 0), "cal": (0, 0, 1)}
OFF = (0, 0, 0)
MODE_OF_ROW = {row: mode for mode, row in ROWS.items()}
MODE_OF_ROW[OFF] = "off"
DQ_MASK = 0xFF
KEPT_CHANGES = 400
KINDS = ("dq_disagree", "not_a_row", "tx_while_busy", "cal_outside_step1", "step_mode", "no_off_between",
         "dram_while_cal")


def mode_name(odt_en, tx_en, cal_en):
    """The mode of one DQ's enables, or "invalid" for a combination outside the table."""
    return MODE_OF_ROW.get((int(odt_en), int(tx_en), int(cal_en)), "invalid")


class ModeMonitor:
    """Checks the enables of all eight DQ once a core cycle against the Modes table.

    A change between two modes that are not OFF must pass through OFF for at least one core cycle, cal_en may be
    high only while STATUS reads step 1, tx_en never while training runs, and a training step runs in its own row
    (CAL in step 1, READ in steps 2 to 6) or OFF. cal_en is judged by the step that STATUS reads, so it may stay
    high for the core cycle in which a flag of step 1 lowers STATUS.busy.
    """

    def __init__(self):
        self.violations = {kind: 0 for kind in KINDS}
        self.first = {}
        self.mode = None
        self.changes = []
        self.cycles = 0

    def note(self, kind, cycle, text):
        self.violations[kind] += 1
        self.first.setdefault(kind, f"cycle {cycle}: {text}")

    def sample(self, cycle, odt_en, tx_en, cal_en, busy, step):
        """One core cycle: the 8-bit enable buses, STATUS.busy and the step now running."""
        self.cycles += 1
        buses = {"odt_en": odt_en, "tx_en": tx_en, "cal_en": cal_en}
        if any(bus not in (0, DQ_MASK) for bus in buses.values()):
            self.note("dq_disagree", cycle, " ".join(f"{name} {bus:#04x}" for name, bus in buses.items()))
        row = (odt_en & 1, tx_en & 1, cal_en & 1)
        mode = mode_name(*row)
        if mode == "invalid":
            self.note("not_a_row", cycle, f"(odt_en, tx_en, cal_en) = {row}")
        if row[1] and busy:
            self.note("tx_while_busy", cycle, "tx_en high while STATUS.busy is high")
        if row[2] and step != 1:
            self.note("cal_outside_step1", cycle, f"cal_en high with busy {int(bool(busy))} in step {step}")

        # check the row of each training step, leaving cal_en to the count above
        wanted = "cal" if step == 1 else "read"
        if busy and mode not in ("off", wanted) and not row[2]:
            self.note("step_mode", cycle, f"mode {mode} in step {step} of a training")

        # a change between two modes that are not OFF must see OFF in between
        if mode != self.mode:
            if self.mode not in (None, "off") and mode != "off":
                self.note("no_off_between", cycle, f"{self.mode} to {mode} in one core cycle")
            if len(self.changes) < KEPT_CHANGES:
                self.changes.append((cycle, mode))
            self.mode = mode

    def line(self, cycle, cal_en, dram_driving):
        """One core cycle of the line: the DRAM must not drive it while cal_en ties it to VREF."""
        if (cal_en & 1) and dram_driving:
            self.note("dram_while_cal", cycle, "the DRAM drives the line while cal_en is high")

    def turnarounds(self, since=0):
        """The changes from one mode that is not OFF to another, OFF cycles between them skipped, as "from>to"
        names. Only the changes from index `since` on count, from the mode in effect before them."""
        seen = []
        previous = self.changes[since - 1][1] if 0 < since <= len(self.changes) else None
        if previous == "off":
            previous = None
        for _, mode in self.changes[since:]:
            if mode == "off":
                continue
            if previous is not None and mode != previous:
                seen.append(f"{previous}>{mode}")
            previous = mode
        return seen

    def summary(self):
        return {"cycles": self.cycles, "violations": dict(self.violations), "total": sum(self.violations.values()),
                "first": dict(self.first), "changes": self.changes[:60], "last": self.mode}
