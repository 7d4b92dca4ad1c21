"""Batch ngspice runs with a result cache keyed by everything a deck reads."""
import hashlib
import json
import logging
import math
import os
import re
import shlex
import shutil
import subprocess
import time
from functools import lru_cache
from pathlib import Path

from .. import files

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
ROOT = Path(__file__).resolve().parents[2]
ROOT_TOKEN = "<checkout>"

log = logging.getLogger(__name__)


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
    """The files ngspice reads before a deck, by role."""
    program = shutil.which(command()[-1])
    found = []
    if program:
        found.append(("spinit", Path(program).resolve().parent.parent / "share" / "ngspice" / "scripts" / "spinit"))
    if "SPICE_SCRIPTS" in os.environ:
        found.append(("SPICE_SCRIPTS spinit", Path(os.environ["SPICE_SCRIPTS"]) / "spinit"))
    found.append(("run folder .spiceinit", Path(run_dir) / ".spiceinit"))
    if "HOME" in os.environ:
        found.append(("home .spiceinit", Path(os.environ["HOME"]) / ".spiceinit"))
    return [(role, path) for role, path in found if path.is_file()]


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


def cache_key(deck, run_dir, root=ROOT):
    """Hash of everything a run reads, taken by content so that a moved or copied checkout keeps its keys.

    Included files are hashed in the order the deck reaches them, each with its .lib section."""
    digest = hashlib.sha256()
    digest.update(deck.replace(f"{root}{os.sep}", f"{ROOT_TOKEN}{os.sep}").encode())
    for (path, section), content in reached_files(deck, run_dir).items():
        digest.update(f"\0include\0{section}\0".encode())
        digest.update(content.encode())
    for role, path in init_files(run_dir):
        digest.update(f"\0{role}\0".encode())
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


def read_entry(cache_file, name, expect=()):
    """Values of a cache entry; an entry that cannot serve the deck stops the run."""
    def unusable(problem):
        return NgspiceError(f"cache entry {cache_file} of {name} {problem}; delete that file to run the deck again")

    try:
        stored = json.loads(cache_file.read_bytes().decode("utf-8"))
    except UnicodeDecodeError:
        raise unusable("is not UTF-8 text") from None
    except json.JSONDecodeError as error:
        raise unusable(f"is not JSON ({error})") from None
    values = stored.get("values") if isinstance(stored, dict) else None
    if not isinstance(values, dict) or not values:
        raise unusable("holds no values")
    for item, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise unusable(f"gives {item} as {json.dumps(value)}, not a finite number")
    missing = [item for item in expect if item not in values]
    if missing:
        raise unusable(f"has no value for {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    return {item: float(value) for item, value in values.items()}


def elapsed(seconds):
    minutes, seconds = divmod(round(seconds), 60)
    return f"{minutes} min {seconds:02d} s" if minutes else f"{seconds} s"


class Progress:
    """A point is finished once every expected value whose name starts with it is printed.

    The point of p3.cell_rise is p3, of setup_rise.p3.value setup_rise.p3, and a name without a dot
    is a point of its own."""

    def __init__(self, name, expect):
        self.name = name
        self.waiting = {}
        for item in expect:
            self.waiting.setdefault(item.rpartition(".")[0] or item, set()).add(item)
        self.total = len(self.waiting)
        self.done = 0
        self.began = time.monotonic()

    def result(self, item):
        point = item.rpartition(".")[0] or item
        if item not in self.waiting.get(point, ()):
            return
        self.waiting[point].discard(item)
        if not self.waiting[point]:
            del self.waiting[point]
            self.done += 1
            log.info(f"{self.name}: {self.done} of {self.total} points done, {elapsed(time.monotonic() - self.began)}")


def stream(deck_file, progress):
    """Run ngspice on one deck, reporting each finished point while it runs; returns exit status and log."""
    lines = []
    try:
        process = subprocess.Popen(command() + ["-b", deck_file.name], cwd=deck_file.parent, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise NgspiceError(f"{deck_file}: cannot start '{' '.join(command())}': {error}") from None
    with process:
        for line in process.stdout:
            lines.append(line)
            match = RESULT_LINE.match(line.strip())
            if match:
                progress.result(match.group(1))
    return process.returncode, "".join(lines)


def run(deck, name, run_dir, cache_dir="build/cache", expect=()):
    """Run one deck in its own folder and return its name = value results."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    key = cache_key(deck, run_dir)
    cache_file = Path(cache_dir) / f"{key}.json"
    progress = Progress(name, expect)
    if cache_file.is_file():
        values = read_entry(cache_file, name, expect)
        log.info(f"{name}: {progress.total} points from the cache ({cache_file.name})")
        return values

    deck_file = files.write_text(run_dir / f"{name}.sp", deck)
    log_file = run_dir / f"{name}.log"
    status, output = stream(deck_file, progress)
    files.write_text(log_file, output)
    if status != 0:
        raise NgspiceError(f"{deck_file}: ngspice exited with {status}, see {log_file}")
    try:
        values = parse_output(output, str(deck_file), expect)
    except NgspiceError as error:
        raise NgspiceError(f"{error} (log {log_file})") from None
    if not values:
        raise NgspiceError(f"{deck_file}: no results printed, see {log_file}")

    files.write_json(cache_file, {"deck": str(deck_file), "values": values}, indent=0)
    return values
