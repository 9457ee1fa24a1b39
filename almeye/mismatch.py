"""Threshold mismatch for transistor decks"""

import re
import zlib
from pathlib import Path

import numpy as np

# 12 mV for one fin, falling as the square root of the fin count
SIGMA = 12e-3

# canonical keys of the lane's dq_slice instance
LANE_ALIASES = {
    **{f"xdq.xrx.xs{n}.xsa": f"rx.s{n}.sa" for n in range(4)},
    **{f"xdq.xrx.xs{n}.xdac": f"rx.s{n}.dac" for n in range(4)},
    **{f"xdq.xrx.xs{n}.xpi": f"rx.s{n}.pi" for n in range(4)},
    **{f"xdq.xrx.xs{n}.xbuf": f"rx.s{n}.trim" for n in range(4)},
    "xdq.xrx.xctle": "rx.ctle",
    "xdq.xrx.xodt": "rx.odt",
    "xdq.xrx.xret": "rx.retime",
    "xdq.xrx.xdmx": "rx.demux",
    "xdq.xtx": "tx",
}

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+\"?([^\"\s]+)\"?", re.I)


class MismatchError(RuntimeError):
    pass


def sigma(nfin):
    return SIGMA / np.sqrt(nfin)


def draw(seed, key, nfin):
    """delvtrand of one device, in volts, from the seed and the device's key alone."""
    generator = np.random.default_rng([int(seed), zlib.crc32(key.lower().encode())])
    return float(generator.standard_normal() * sigma(nfin))


def describe(seed):
    return f"mismatch seed {seed}, delvtrand sigma {SIGMA * 1e3:g} mV/sqrt(nfin)"


def logical_lines(text):
    """Lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def library(text, base=Path("."), seen=None):
    """Subcircuits reached from text through its .include lines, as name -> (header line, body lines)."""
    seen = set() if seen is None else seen
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        include = INCLUDE.match(line)
        if include and current is None:
            path = Path(include.group(1))
            path = path if path.is_absolute() else base / path
            if path.suffix == ".pm" or path in seen:
                continue
            if not path.exists():
                raise MismatchError(f"included file {path} is missing")
            seen.add(path)
            found.update(library(path.read_text(), path.parent, seen))
        elif head == ".subckt":
            current = words[1].lower()
            found[current] = (line, [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def cell_of(words):
    """Subcircuit name of an X line: the last word that is no parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise MismatchError(f"X line without a subcircuit: {' '.join(words)}")
    return plain[-1].lower()


def has_devices(cell, cells, memo):
    if cell not in memo:
        memo[cell] = False
        _, body = cells[cell]
        for line in body:
            words = line.split()
            if not words:
                continue
            if words[0][0] in "Nn":
                memo[cell] = True
            elif words[0][0] in "Xx" and cell_of(words) in cells and has_devices(cell_of(words), cells, memo):
                memo[cell] = True
    return memo[cell]


def key_of(path, aliases):
    """The path with its longest aliased ancestor (or itself) replaced by its alias."""
    parts = path.split(".")
    for length in range(len(parts), 0, -1):
        prefix = ".".join(parts[:length])
        if prefix in aliases:
            return ".".join([aliases[prefix], *parts[length:]])
    return path


def nfin_of(words):
    for word in words:
        if word.lower().startswith("nfin="):
            return float(word.split("=", 1)[1].strip("{}"))
    raise MismatchError(f"device without nfin: {' '.join(words)}")


class Drawer:
    def __init__(self, seed, cells, aliases):
        self.seed = seed
        self.cells = cells
        self.aliases = {path.lower(): key for path, key in aliases.items()}
        self.memo = {}
        self.copies = {}
        self.count = 0

    def instance(self, words, path):
        """The X line's words with its subcircuit replaced by the copy for path."""
        cell = cell_of(words)
        if cell not in self.cells or not has_devices(cell, self.cells, self.memo):
            return words
        index = max(k for k, word in enumerate(words) if word.lower() == cell)
        return words[:index] + [self.copy(cell, path)] + words[index + 1:]

    def copy(self, cell, path):
        key = key_of(path, self.aliases)
        name = f"{cell}__mm_{re.sub(r'[^a-z0-9]+', '_', key.lower())}"
        if name in self.copies:
            return name
        self.copies[name] = None
        header, body = self.cells[cell]
        header_words = header.split()
        lines = [" ".join([header_words[0], name, *header_words[2:]])]
        for line in body:
            words = line.split()
            if words and words[0][0] in "Nn":
                value = draw(self.seed, f"{key}.{words[0].lower()}", nfin_of(words))
                line = f"{line} delvtrand={value:.6g}"
                self.count += 1
            elif words and words[0][0] in "Xx":
                line = " ".join(self.instance(words, f"{path}.{words[0].lower()}"))
            lines.append(line)
        lines.append(f".ends {name}")
        self.copies[name] = "\n".join(lines)
        return name


def apply(deck, seed, aliases=None, base=Path(".")):
    """The deck with a delvtrand of its own on every transistor below its top-level X instances, and the number
    of transistors drawn. Transistors written at the deck's top level are drawn too."""
    cells = library(deck, base)
    drawer = Drawer(seed, cells, aliases or {})
    out = []
    inside = 0
    last_include = -1
    for line in logical_lines(deck):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside += 1
        elif head == ".ends":
            inside -= 1
        elif head in (".control",):
            inside += 1
        elif head == ".endc":
            inside -= 1
        elif inside == 0 and words and head[0] == "x":
            line = " ".join(drawer.instance(words, head))
        elif inside == 0 and words and head[0] == "n":
            value = draw(seed, f"{key_of(head, drawer.aliases)}", nfin_of(words))
            line = f"{line} delvtrand={value:.6g}"
            drawer.count += 1
        if INCLUDE.match(line) and inside == 0:
            last_include = len(out)
        out.append(line)
    copies = [text for text in drawer.copies.values() if text]
    out[last_include + 1:last_include + 1] = [f"* mismatch: {describe(seed)}, {drawer.count} transistors", *copies]
    return "\n".join(out) + "\n", drawer.count
