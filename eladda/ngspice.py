# ----------------------------------------------------------------------------
# ngspice.py             One batch run of ngspice and its verdict
# ----------------------------------------------------------------------------

import re
import subprocess

FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|^\s*error:|simulation\(s\) aborted|"
                     r"timestep too small|failed!|no such vector|not available|"
                     r"interrupted due to error")
VOID = re.compile(r"^void: (.*)$", re.M)


class SimulationError(Exception):
    pass


class Voided(Exception):
    pass


def run(folder, name, text, environment=None):
    """Deck NAME.sp written and run in folder; its log, unless it failed or voided.

    A void comes first, because a deck that voids quits before the lines that
    would otherwise fail.
    """
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                              stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")

    void = VOID.search(output)
    if void:
        raise Voided(f"{name}: {void[1]}")
    problems = [line.strip() for line in output.split("\n") if FAILURE.search(line)]
    if done.returncode or problems:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed in {name}: {reason}; see {log}")
    return output
