# ----------------------------------------------------------------------------
# ngspice.py
# One batch run of ngspice in its own folder
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ERROR_LINE = re.compile(r"^\s*(error|fatal)", re.IGNORECASE)


def batch(deck, folder, log="run.log", timeout=600, ngspice="ngspice", where=None):
    """Run a deck in folder and return the log's path. Any failure raises.

    A run that ends past the time-out, exits with an error or prints an
    error line has failed, whatever it printed after."""
    folder = Path(folder)
    log = folder / log
    where = where or folder.name
    log.unlink(missing_ok=True)
    with log.open("w") as output:
        try:
            done = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise ValueError(f"{where}: ngspice ran past {timeout} s, see {log}") from None
        except OSError as error:
            raise ValueError(f"{where}: ngspice cannot be started ({error})") from None
    if done.returncode != 0:
        raise ValueError(f"{where}: ngspice exited with {done.returncode}, see {log}")
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise ValueError(f"{where}: ngspice reported '{errors[0]}', see {log}")
    return log
