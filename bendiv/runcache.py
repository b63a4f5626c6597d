import fcntl
import hashlib
import os
import re
import shutil
from contextlib import contextmanager
from pathlib import Path

# Benches of one signoff run measure the same oscillator and pump decks at the same corner. With
# BENDIV_RUN_CACHE set, a deck whose whole input is the same as one already run takes that run's
# files instead of running ngspice again. `make check` empties the folder before it starts.
VARIABLE = "BENDIV_RUN_CACHE"

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|\S+)(.*)$", re.IGNORECASE)
OUTPUT = re.compile(r"^\s*(wrdata|write)\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)

# anything that reads a file or library the key would not cover
UNCOVERED = re.compile(r"pre_osdi|\bosdi\b|d_cosim|\.so\b|\bfile\s*=|\bsource\b|\bload\b|"
                       r"\bcodemodel\b|\bcd\b|>", re.IGNORECASE)


def folder():
    value = os.environ.get(VARIABLE)
    return Path(value) if value else None


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def strip_comment(line):
    return re.split(r"\s;|\s\$\s|^\*", line, maxsplit=1)[0].strip()


def instance_cell(line):
    """Subcircuit an x line calls: its last field without '='."""
    fields = [field for field in strip_comment(line).split() if "=" not in field]
    return fields[-1].lower() if len(fields) > 2 else None


def called_cells(lines):
    return {cell for line in lines if strip_comment(line)[:1].lower() == "x"
            for cell in [instance_cell(line)] if cell}


class Unkeyed(Exception):
    pass


def read_included(path, pdk, top, blocks):
    """Adds a file's top-level lines and subcircuits to top and blocks, following its includes.
    Comments are dropped, so two copies of a netlist that differ only in them give one key."""
    current = None
    for line in logical_lines(path.read_text()):
        text = strip_comment(line)
        if not text:
            continue
        opening = SUBCKT.match(text)
        if current is None and opening:
            current = (opening.group(1).lower(), [text])
        elif current is not None:
            current[1].append(text)
            if ENDS.match(text):
                definition = "\n".join(current[1])
                if definition not in blocks.setdefault(current[0], []):
                    blocks[current[0]].append(definition)
                current = None
        else:
            if UNCOVERED.search(text):
                raise Unkeyed(text)
            include(text, pdk, top, blocks)
    if current is not None:
        raise Unkeyed(f"subcircuit {current[0]} in {path} has no .ends")


def include(line, pdk, top, blocks):
    match = INCLUDE.match(line)
    if match is None:
        top.append(line)
        return
    path = Path(match.group(2).strip('"'))
    if not path.is_absolute():
        raise Unkeyed(f"relative path in {line}")
    if path.is_relative_to(pdk):
        # the kit's model files are fixed while a run lasts
        top.append(f".{match.group(1).lower()} {path}{match.group(3)}")
    elif path.is_file():
        read_included(path, pdk, top, blocks)
    else:
        raise Unkeyed(f"{path} not found")


def reachable(blocks, lines):
    wanted, seen = sorted(called_cells(lines)), set()
    while wanted:
        cell = wanted.pop()
        if cell in seen or cell not in blocks:
            continue
        seen.add(cell)
        for definition in blocks[cell]:
            if UNCOVERED.search(definition):
                raise Unkeyed(f"subcircuit {cell} reads outside code")
            wanted.extend(called_cells(definition.splitlines()[1:]))
    return [f"{cell}:\n" + "\n".join(blocks[cell]) for cell in sorted(seen)]


def spiceinit_texts(cwd):
    places = [Path(cwd), Path(os.environ.get("SPICE_USERINIT_DIR", cwd)),
              Path(os.environ.get("HOME", cwd))]
    texts = []
    for place in places:
        path = place / ".spiceinit"
        texts.append(path.read_text() if path.is_file() else "")
    return texts


def deck_key(deck, cwd):
    """Hash of everything the deck reads, or None where it reads something the key would miss.
    Included netlists enter only through the subcircuits that the deck's instances reach."""
    lines = logical_lines(deck.read_text())
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    top, blocks = [lines[0]], {}
    try:
        for line in lines[1:]:
            text = strip_comment(line)
            if UNCOVERED.search(text):
                raise Unkeyed(line)
            if text:
                include(text, pdk, top, blocks)
    except Unkeyed:
        return None
    try:
        cells = reachable(blocks, top)
    except Unkeyed:
        return None
    digest = hashlib.sha256()
    digest.update("\n".join(top).encode())
    digest.update("\n".join(cells).encode())
    for init in spiceinit_texts(cwd):
        digest.update(init.encode())
    return digest.hexdigest()


def outputs(deck):
    return [match.group(2) for line in logical_lines(deck.read_text())
            for match in [OUTPUT.match(line)] if match]


@contextmanager
def entry(key):
    """The cache entry's folder, held against other processes while the caller fills or reads it."""
    base = folder()
    base.mkdir(parents=True, exist_ok=True)
    with open(base / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield base / key


def store(place, cwd, names, log):
    if not all((Path(cwd) / name).is_file() for name in names):
        return
    staging = place.with_name(place.name + ".partial")
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir()
    for name in names:
        shutil.copy2(Path(cwd) / name, staging / Path(name).name)
    (staging / "ngspice.log").write_text(log)
    (staging / "origin").write_text(str(cwd))
    staging.rename(place)


def restore(place, cwd, names):
    for name in names:
        shutil.copy2(place / Path(name).name, Path(cwd) / name)
    return (place / "ngspice.log").read_text(), (place / "origin").read_text()
