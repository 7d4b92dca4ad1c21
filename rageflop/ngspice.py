"""Batch ngspice runs with a result cache keyed by everything a deck reads."""
import hashlib
import math
import json
import os
import re
import shlex
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

RESULT_LINE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")
ERROR_PATTERNS = [
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"failed!"),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"not available or has zero length"),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown (subckt|model)", re.IGNORECASE),
]
INCLUDE_LINE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(?:\s+(\S+))?", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


def command():
    return shlex.split(os.environ.get("NGSPICE", "ngspice"))


@lru_cache(maxsize=1)
def version():
    program = command()[-1]
    if shutil.which(program) is None:
        raise NgspiceError(f"{program} is not on PATH")
    output = subprocess.run([program, "-v"], capture_output=True, text=True).stdout
    for line in output.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise NgspiceError(f"'{program} -v' printed no version line")


def init_files(run_dir):
    program = shutil.which(command()[-1])
    files = []
    if program:
        spinit = Path(program).resolve().parent.parent / "share" / "ngspice" / "scripts" / "spinit"
        files.append(spinit)
    if "SPICE_SCRIPTS" in os.environ:
        files.append(Path(os.environ["SPICE_SCRIPTS"]) / "spinit")
    files.append(Path(run_dir) / ".spiceinit")
    if "HOME" in os.environ:
        files.append(Path(os.environ["HOME"]) / ".spiceinit")
    return [path for path in files if path.is_file()]


def _unquote(token):
    return token.strip("'\"")


def _section(text, section):
    lines = text.splitlines()
    inside = False
    body = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = True
            continue
        if head == ".endl" and inside:
            return "\n".join(body)
        if inside:
            body.append(line)
    raise NgspiceError(f"section '{section}' not found")


def reached_files(text, base_dir, seen=None):
    """Every file reached through .include and .lib, followed recursively."""
    seen = {} if seen is None else seen
    for line in text.splitlines():
        match = INCLUDE_LINE.match(line)
        if not match:
            continue
        if match.group(1).lower() == "lib" and match.group(3) is None:
            continue
        path = Path(_unquote(match.group(2)))
        if not path.is_absolute():
            path = Path(base_dir) / path
        path = path.resolve()
        if not path.is_file():
            raise NgspiceError(f"included file {path} is missing")
        section = match.group(3) if match.group(1).lower() == "lib" else None
        key = (str(path), section)
        if key in seen:
            continue
        content = path.read_text(errors="replace")
        seen[key] = content
        reached = _section(content, section) if section else content
        reached_files(reached, path.parent, seen)
    return seen


def cache_key(deck, run_dir):
    digest = hashlib.sha256()
    digest.update(deck.encode())
    for (path, section), content in sorted(reached_files(deck, run_dir).items(), key=lambda item: (item[0][0], item[0][1] or "")):
        digest.update(f"\0{path}\0{section}\0".encode())
        digest.update(content.encode())
    for path in init_files(run_dir):
        digest.update(f"\0{path}\0".encode())
        digest.update(path.read_bytes())
    digest.update(version().encode())
    return digest.hexdigest()


def parse_output(text, deck_name, expect=()):
    for number, line in enumerate(text.splitlines(), 1):
        for pattern in ERROR_PATTERNS:
            if pattern.search(line):
                raise NgspiceError(f"{deck_name}: ngspice reported '{line.strip()}' (log line {number})")
    values = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise NgspiceError(f"{deck_name}: value of {name} is '{token}', not a number") from None
        if not math.isfinite(value):
            raise NgspiceError(f"{deck_name}: value of {name} is '{token}', not a finite number")
        if name in values:
            raise NgspiceError(f"{deck_name}: {name} printed twice")
        values[name] = value
    missing = [name for name in expect if name not in values]
    if missing:
        raise NgspiceError(f"{deck_name}: no value for {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    return values


def run(deck, name, run_dir, cache_dir="build/cache", expect=()):
    """Run one deck in its own folder and return its name = value results."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    key = cache_key(deck, run_dir)
    cache_file = Path(cache_dir) / f"{key}.json"
    if cache_file.is_file():
        try:
            stored = json.loads(cache_file.read_text())
        except json.JSONDecodeError as error:
            raise NgspiceError(f"cache entry {cache_file} of {name} is unreadable: {error}") from None
        missing = [item for item in expect if item not in stored["values"]]
        if not missing:
            return stored["values"]

    deck_file = run_dir / f"{name}.sp"
    log_file = run_dir / f"{name}.log"
    deck_file.write_text(deck)
    try:
        result = subprocess.run(command() + ["-b", deck_file.name], cwd=run_dir, capture_output=True, text=True)
    except OSError as error:
        raise NgspiceError(f"{deck_file}: cannot start '{' '.join(command())}': {error}") from None
    log_file.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NgspiceError(f"{deck_file}: ngspice exited with {result.returncode}, see {log_file}")
    try:
        values = parse_output(result.stdout + result.stderr, str(deck_file), expect)
    except NgspiceError as error:
        raise NgspiceError(f"{error} (log {log_file})") from None
    if not values:
        raise NgspiceError(f"{deck_file}: no results printed, see {log_file}")

    Path(cache_dir).mkdir(parents=True, exist_ok=True)
    cache_file.write_text(json.dumps({"deck": str(deck_file), "values": values}, indent=0))
    return values
