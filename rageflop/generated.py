"""Pieces of the generated result files in doc/: reStructuredText tables and the commit they came from."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class GeneratedError(RuntimeError):
    pass


def rst_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def commit():
    """Short hash of the checkout, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True,
                              cwd=ROOT).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True, cwd=ROOT).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise GeneratedError(f"git did not give the commit: {error}") from None
    return head + ("+changes" if changed else "")
