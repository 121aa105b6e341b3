"""Magic device generation."""
from __future__ import annotations

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import gdstk

from . import tech

SCRIPTS = Path(__file__).resolve().parent.parent / "magic"
TIMEOUT_S = 120
ERROR_LINE = re.compile(r"^.*\berror\b.*$", re.I | re.M)


class MagicError(RuntimeError):
    """A batch run of Magic failed, so the device it was to draw does not exist."""


def magicrc() -> Path:
    path = tech.kit_root() / "libs.tech" / "magic" / f"{tech.KIT}.magicrc"
    if not path.is_file():
        raise tech.KitError(f"the kit has no Magic startup file: {path}")
    return path


def run(script: str | Path, settings: dict[str, object]) -> gdstk.Library:
    """Run a Tcl script of magic/ (or a path) in batch and return the GDS that it writes.

    Each entry of `settings` becomes a Tcl variable, and `gds` names the file to write.
    """
    source = Path(script) if isinstance(script, Path) else SCRIPTS / f"{script}.tcl"
    if not source.is_file():
        raise MagicError(f"no Magic script {source}")
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    rcfile = magicrc()

    with tempfile.TemporaryDirectory(prefix="intratherm-magic-") as scratch:
        folder = Path(scratch)
        gds = folder / "device.gds"

        # Set the variables, then source the script
        lines = [f"set {name} {{{value}}}" for name, value in settings.items()]
        lines += [f"set gds {{{gds}}}", f"source {{{source.resolve()}}}"]
        (folder / "run.tcl").write_text("\n".join(lines) + "\n")

        # Run with no input, so that a script that never quits ends at once
        command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "run.tcl"]
        try:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise MagicError(f"magic did not finish {source.name} within {TIMEOUT_S} s") from None

        # Judge exit code, log and output
        log = result.stdout + result.stderr
        errors = ERROR_LINE.findall(log)
        if result.returncode != 0 or errors or not gds.is_file():
            tail = errors[:3] or log.strip().splitlines()[-3:]
            missing = "" if gds.is_file() else ", no GDS written"
            raise MagicError(f"magic failed on {source.name} (exit {result.returncode}{missing}): "
                             + " | ".join(line.strip() for line in tail))
        return gdstk.read_gds(gds, unit=1e-6)
