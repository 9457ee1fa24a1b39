"""Codes, flags and figures of the byte logic"""

DQS = 8
SLICES = 4
STEP_NAMES = {1: "OFFSET", 2: "COARSE", 3: "SKEW", 4: "CENTRE", 5: "ALIGN", 6: "CHECK", 7: "PATTERN"}
STEP_OF_NAME = {name: step for step, name in STEP_NAMES.items()}
TRACE_NAMES = {0: "idle", 1: "offset", 2: "coarse", 3: "skew", 4: "centre", 5: "align", 6: "check"}


def gray_decode(gray):
    """Binary value of a Gray code."""
    if isinstance(gray, bool) or not isinstance(gray, int) or gray < 0:
        raise ValueError(f"Gray code must be a non-negative integer, not {gray!r}")
    value = 0
    while gray:
        value ^= gray
        gray >>= 1
    return value


def bit_shift(slice_of_bit):
    """The shift that turns the model's words into rx_demux2's order, in which data[k] comes from slice
    (k + 1) mod 4."""
    for shift in range(8):
        if all(slice_of_bit[(k + shift) % 8] == (k + 1) % SLICES for k in range(8 - shift)) and \
                all(slice_of_bit[k] == (k + 8 - shift + 1) % SLICES for k in range(shift)):
            return shift
    raise ValueError(f"the model's slice order {slice_of_bit} is no rotation of rx_demux2's")


def unpack(bus, width, count):
    """Split a packed bus into count fields of width bits, field 0 in the lowest bits."""
    if bus < 0 or bus >> (width * count):
        raise ValueError(f"bus value does not fit {count} fields of {width} bits")
    mask = (1 << width) - 1
    return [(bus >> (width * index)) & mask for index in range(count)]


def slice_codes(pi_gray, trim_code, dac_code, drv_code):
    """Codes of every DQ and slice from the packed output buses, PI codes in binary."""
    pi = [gray_decode(code) for code in unpack(pi_gray, 6, DQS * SLICES)]
    trim = unpack(trim_code, 6, DQS * SLICES)
    dac = unpack(dac_code, 6, DQS * SLICES)
    drv = unpack(drv_code, 4, DQS)
    return [{"pi": pi[SLICES * dq:SLICES * (dq + 1)], "trim": trim[SLICES * dq:SLICES * (dq + 1)],
             "dac": dac[SLICES * dq:SLICES * (dq + 1)], "drv": drv[dq]} for dq in range(DQS)]


def gray_steps(before, after):
    """Largest number of bits that changed in any one 6-bit field between two pi_gray buses."""
    return max(bin(change).count("1") for change in unpack(before ^ after, 6, DQS * SLICES))


def flag_text(flag_register):
    """The FLAG register as "step=<name> dq=<n> slice=<n>"."""
    step = flag_register & 0xF
    if step not in STEP_NAMES:
        raise ValueError(f"FLAG holds no known step: {flag_register:#x}")
    return f"step={STEP_NAMES[step]} dq={(flag_register >> 4) & 0xF} slice={(flag_register >> 8) & 0x7}"


def figure_lines(name, result):
    """Lines that report one training. The training time is given only when training ended with no flag."""
    lines = [f"{name}.flag = {result['flag'] or 'none'}"]
    if result["flag"] is None:
        lines.append(f"{name}.training_us = {result['training_us']:.3f}")
    for dq, codes in enumerate(result["codes"]):
        lines.append(f"{name}.dq{dq}.codes = pi {codes['pi']} trim {codes['trim']} dac {codes['dac']} "
                     f"drv {codes['drv']}")
    return lines
