"""Shared results of identical ngspice runs"""

import fcntl
import functools
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

from almeye import ngspice

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r'^\s*\.(include|inc|lib)\s+("?)([^"\s]+)\2(.*)$', re.I)
LOG = "run.log"


class CacheError(RuntimeError):
    pass


def folder():
    """The cache of this project tree, shared by every bench that runs from it."""
    return Path(os.environ.get("ALMEYE_RUN_CACHE") or ROOT / "build" / "run_cache")


@functools.lru_cache(maxsize=None)
def _file_digest(path, size, mtime):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _digest(path):
    path = Path(path)
    if not path.is_file():
        raise CacheError(f"{path} is included but does not exist")
    status = path.stat()
    return _file_digest(str(path.resolve()), status.st_size, status.st_mtime_ns)


def _expanded(text, base, seen=()):
    """The deck's text with each included file's own expanded text in place of its include line."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        path = Path(match.group(3))
        path = path if path.is_absolute() else Path(base) / path
        key = str(path.resolve())
        if key in seen:
            raise CacheError(f"{path} includes itself")
        if not path.is_file():
            raise CacheError(f"{path} is included but does not exist")
        if path.suffix in (".pm", ".lib", ".osdi") or match.group(1).lower() == "lib":
            lines.append(f".digest {_digest(path)} {match.group(4).strip()}")
        else:
            lines.append(_expanded(path.read_text(errors="replace"), path.parent, seen + (key,)))
    return "\n".join(lines)


def _used(text):
    """The text without comments and without the subcircuits that no instance reaches. A name that stands
    anywhere on an instance line counts as used, so a doubt keeps a subcircuit in."""
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    blocks, top, current = {}, [], None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1].lower()
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if words[0].lower() == ".ends":
                current = None
        else:
            top.append(line)

    # follow the instances from the top level down
    def names(body):
        return {word.lower() for line in body if line.lstrip()[:1].lower() == "x" for word in line.split()[1:]}

    used, waiting = set(), names(top) & set(blocks)
    while waiting:
        name = waiting.pop()
        used.add(name)
        waiting |= (names(blocks[name][1:]) & set(blocks)) - used
    return "\n".join(top + [line for name in sorted(used) for line in blocks[name]])


@functools.lru_cache(maxsize=None)
def _simulator():
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    return done.stdout + done.stderr


def key(deck, run_folder):
    """A digest of everything that decides a run's results: the simulator, its start-up file with the device
    models it loads, and the deck with every file it includes."""
    init = Path(ngspice._init_folder(run_folder)) / ".spiceinit"
    start_up = init.read_text() if init.exists() else ""
    models = [_digest(line.split(None, 1)[1]) for line in start_up.splitlines() if line.startswith("osdi ")]
    digest = hashlib.sha256()
    for part in (_simulator(), start_up, *models, _used(_expanded(deck, run_folder))):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def run(deck, run_folder, name):
    """Run a deck as ngspice.run does, or copy the results of an identical run of any bench of this tree. A run
    waits while an identical one is in progress. Returns (log text, CPU seconds, True where copied)."""
    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    found = key(deck, run_folder)
    store = folder() / found
    store.parent.mkdir(parents=True, exist_ok=True)
    with open(folder() / f"{found}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)

        # copy a complete earlier run
        if (store / LOG).is_file():
            (run_folder / f"{name}.sp").write_text(deck)
            for path in store.iterdir():
                target = run_folder / (f"{name}.log" if path.name == LOG else path.name)
                shutil.copyfile(path, target)
            return (store / LOG).read_text(), 0.0, True

        # else run it and keep what it wrote, the log last, so a store without a log is never taken
        log, cpu = ngspice.run(deck, run_folder, name)
        partial = store.with_name(found + ".partial")
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for path in run_folder.iterdir():
            if path.is_file() and path.name not in (f"{name}.log", f"{name}.sp"):
                shutil.copyfile(path, partial / path.name)
        (partial / LOG).write_text(log)
        shutil.rmtree(store, ignore_errors=True)
        partial.rename(store)
        return log, cpu, False
