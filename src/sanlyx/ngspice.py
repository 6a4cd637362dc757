"""ngspice runs with the kit's set-up"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit

ERROR = re.compile(r"\s*(error|fatal)", re.I)


def models() -> Path:
    """The kit's ngspice folder, which holds .spiceinit and models/."""
    folder = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise RuntimeError(f"the kit's .spiceinit is missing under {folder}")
    return folder


def program() -> str:
    found = shutil.which("ngspice")
    if found is None:
        raise RuntimeError("ngspice is not on PATH")
    return found


def version() -> str:
    result = subprocess.run([program(), "--version"], capture_output=True, text=True, timeout=60)
    found = re.search(r"ngspice-\S+", result.stdout)
    if found is None:
        raise RuntimeError(f"ngspice --version printed no version: {result.stdout!r}")
    return found.group(0)


def run(deck: Path, folder: Path | None = None, defines: dict[str, str] | None = None,
        timeout: int = 600) -> str:
    """Run a deck in batch mode on one thread and return what ngspice printed.

    The kit's .spiceinit is copied into the run folder, because ngspice reads it from there. The log goes
    beside it, and an exit code, an error line or a time-out raises RuntimeError."""
    deck = Path(deck)
    folder = Path(folder) if folder is not None else deck.parent
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(models() / ".spiceinit", folder / ".spiceinit")
    command = [program(), "-b"]
    for key, value in (defines or {}).items():
        command += ["-D", f"{key}={value}"]
    command.append(str(deck.resolve()) if deck.parent != folder else deck.name)
    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice did not finish {deck.name} within {timeout} s") from None
    text = result.stdout + result.stderr
    log = folder / f"{deck.stem}.log"
    log.write_text(text)
    errors = [line for line in text.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck.name} with exit code {result.returncode} "
                           f"{errors[:3] if errors else ''}; see {log}")
    return result.stdout
