# ngspice runs and their figures

import math
import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")

# Read the messages as well as the exit status, because ngspice exits with 0 after an error in
# its control block or a failed measure. A warning that one stepping method failed is not an error,
# because the next method may still converge.
ERRORS = re.compile(r"^\s*error\b.*$|^.*\bfailed!.*$|^.*simulation\(s\) aborted.*$|^.*timestep too small.*$"
                    r"|^.*singular matrix.*$|^.*could not find.*$|^.*no such vector.*$", re.I | re.M)


class SpiceError(Exception):
    """ngspice did not run, reported an error, or printed no readable figure."""


def one_thread():
    """The environment for one ngspice thread.

    ngspice sets two OpenMP threads itself unless a deck sets num_threads, and that call
    overrides OMP_NUM_THREADS, so the thread limit is set too.
    """
    return dict(os.environ, OMP_NUM_THREADS="1", OMP_THREAD_LIMIT="1")


def tool_errors(text, errors=ERRORS):
    """Lines of ngspice's messages that mark a failed run."""
    return [match.group(0).strip() for match in errors.finditer(text)]


def run(path, timeout=120, log=True, errors=ERRORS):
    """Run one deck in its own folder and return what ngspice printed on stdout.

    With log, ngspice's whole output is kept beside the deck as NAME.log.
    """
    path = Path(path)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                              timeout=timeout, env=one_thread())
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice {path.name} did not finish within {timeout:g} s") from None
    if log:
        path.with_suffix(".log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"ngspice {path.name} exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    found = tool_errors(done.stdout + done.stderr, errors)
    if found:
        raise SpiceError(f"ngspice {path.name} reported an error: {found[0]}")
    return done.stdout


def run_text(deck, folder, name, timeout=120, log=True, errors=ERRORS):
    """Write a deck to FOLDER/NAME.sp and run it."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    return run(path, timeout, log, errors)


def printed(text):
    """Every 'name = value' line, as {name: [value, ...]} in the order printed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    return found


def number(name, word):
    """A printed value as a finite number."""
    if not re.fullmatch(NUMBER, word.strip()):
        raise SpiceError(f"{name}: cannot read {word!r}")
    value = float(word)
    if not math.isfinite(value):
        raise SpiceError(f"{name}: not finite ({word})")
    return value


def figures(text, names):
    """Each named figure printed exactly once, as a finite number."""
    found = printed(text)
    values = {}
    for name in names:
        words = found.get(name, [])
        if len(words) != 1:
            raise SpiceError(f"{name}: expected one value, found {len(words)}")
        values[name] = number(name, words[0])
    return values
