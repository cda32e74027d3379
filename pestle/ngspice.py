import os
import subprocess
from pathlib import Path


class NgspiceError(RuntimeError):
    pass


def run(folder, output, deck="deck.sp", log="ngspice.log"):
    """Run ngspice in batch on a deck in its folder and return the CPU seconds it used.

    The output file is removed first, so a failed run can never leave an older
    result behind to be read as this one.
    """
    folder = Path(folder)
    result = folder / output
    result.unlink(missing_ok=True)
    with open(folder / log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    if status != 0 or not result.is_file():
        raise NgspiceError(f"ngspice failed in {folder} (status {status}), see {log}")
    return usage.ru_utime + usage.ru_stime
