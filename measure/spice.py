"""ngspice batch runs"""

import subprocess
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset wr_singlescale\nset wr_vecnames\n"


class SpiceError(RuntimeError):
    pass


def run(folder, name, deck):
    """Run one deck in batch mode in folder, returning its log; any error raises."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    lowered = text.lower()
    if result.returncode != 0 or "simulation interrupted" in lowered or "\nerror" in lowered:
        raise SpiceError(f"ngspice failed on {name}, see {log}")
    return text


def echoed(text, name):
    """Value of a line 'name value' that a deck echoed; a missing or garbled line raises."""
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == name:
            try:
                return float(fields[1])
            except ValueError:
                raise SpiceError(f"{name} is '{fields[1]}', not a number") from None
    raise SpiceError(f"the log has no line for {name}")
