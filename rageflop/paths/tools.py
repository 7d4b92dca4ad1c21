"""Yosys and OpenSTA runs, each failing on a non-zero exit or any warning or error line."""
import os
import re
import shutil
import subprocess

from .. import files
from .design import PathError

COMPLAINT = re.compile(r"^\s*(warnings?|error)\b", re.IGNORECASE)


def complaints(text):
    return [line.strip() for line in text.splitlines() if COMPLAINT.match(line)]


def run_tool(command, environment, log):
    """Run a tool, keep its log, and fail on a non-zero exit or any warning or error line."""
    if shutil.which(command[0]) is None:
        raise PathError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, capture_output=True, text=True, env={**os.environ, **environment})
    text = result.stdout + result.stderr
    files.write_text(log, text)
    found = complaints(text)
    if result.returncode != 0:
        first = f": {found[0]}" if found else ""
        raise PathError(f"{command[0]} exited with {result.returncode}{first} (log {log})")
    if found:
        more = f" and {len(found) - 1} more" if len(found) > 1 else ""
        raise PathError(f"{command[0]} printed '{found[0]}'{more} (log {log})")
    return text


def tool_version(command):
    if shutil.which(command[0]) is None:
        raise PathError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).strip().splitlines()
    if result.returncode != 0 or not lines:
        raise PathError(f"'{' '.join(command)}' printed no version")
    return lines[0].strip()
