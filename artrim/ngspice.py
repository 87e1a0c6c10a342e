"""Checked ngspice runs."""

import io
import os
import queue
import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

SPICE_INIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")
ONE_THREAD = ("set num_threads=1",)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"  # a number as ngspice prints it

# ngspice 45 only warns of a printed vector that it does not have, and exits 0.
ERROR = re.compile(r"^\s*error\b|\berror:|\bfailed!|\baborted\b|\btimestep too small\b|\bno such vector\b"
                   r"|\bnot available or has zero length\b", re.IGNORECASE)
# When gmin and source stepping both fail, ngspice 45 runs a short transient and takes its end as the operating
# point, which need not be a DC solution. It says so only in notes on stderr and exits 0.
TRANSIENT_OPERATING_POINT = re.compile(r"^\s*Note: Transient op started\b")
# When a Newton iterate diverges, the kit's res_xhigh_po expression overflows and ngspice reports it as an error,
# then steps gmin and goes on. A bench that passes this as recovered must check the solutions that it reads.
OVERFLOW = re.compile(r"^Error: .* out of range for ")
TOTAL = re.compile(r"^\s*Total iterations\b")
ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$")


def cores():
    """Cores that this run may use."""
    return max(1, len(os.sched_getaffinity(0)))


@dataclass(frozen=True)
class Result:
    seconds: float
    iterations: int | None
    recovered: int
    output: str
    log: Path


@dataclass
class Reading:
    errors: list = field(default_factory=list)
    fallbacks: list = field(default_factory=list)
    unread: list = field(default_factory=list)
    iterations: int | None = None
    recovered: int = 0
    finished: bool = False


def read_piece(piece, reading, done, recovered):
    """Sort one piece of output into the reading."""
    if piece.strip() == done:
        reading.finished = True
    if TOTAL.match(piece):
        count = ITERATIONS.match(piece)
        if count:
            reading.iterations = int(count[1])
        else:
            reading.unread.append(piece.strip())
    if TRANSIENT_OPERATING_POINT.search(piece):
        reading.fallbacks.append(piece.strip())
    if any(pattern.search(piece) for pattern in recovered):
        reading.recovered += 1
    elif ERROR.search(piece):
        reading.errors.append(piece.strip())


def read_lines(stream, arrived):
    """Put each line of a stream on the queue as it arrives, then None."""
    # Keep "\r" as a line end, so that progress pieces arrive as they are written.
    for line in io.TextIOWrapper(stream, encoding="utf-8", errors="replace", newline=""):
        arrived.put(line)
    arrived.put(None)


def run(deck, error, done, raw=None, start_up=SPICE_INIT, recovered=(), on_line=None):
    """Run one deck in one ngspice process in its folder, with its output in a log beside it; refuse a run that
    reported an error, took an operating point from a transient, failed or stopped short, or wrote no raw file."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    folder = deck.parent
    if shutil.which("ngspice") is None:
        raise error(f"{deck}: ngspice is not on PATH")
    if not deck.is_file():
        raise error(f"{deck}: no such deck")
    if not done.strip():
        raise error(f"{deck}: no done line to look for")

    # start-up and stale files
    if start_up:
        (folder / ".spiceinit").write_text("\n".join(start_up) + "\n")
    if raw is not None:
        raw = Path(raw)
        raw.unlink(missing_ok=True)

    # run
    reading = Reading()
    lines = []
    started = time.monotonic()
    with open(log, "w", encoding="utf-8", newline="") as file:
        with subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE) as process:
            # Read stdout and stderr apart and take whole lines from each: ngspice buffers stdout into a pipe
            # but not stderr, so one joined stream can cut a printed line in two.
            arrived = queue.Queue()
            readers = [threading.Thread(target=read_lines, args=(stream, arrived), daemon=True)
                       for stream in (process.stdout, process.stderr)]
            for reader in readers:
                reader.start()
            open_streams = len(readers)
            while open_streams:
                line = arrived.get()
                if line is None:
                    open_streams -= 1
                    continue
                file.write(line)
                lines.append(line)
                piece = line.rstrip("\r\n")
                read_piece(piece, reading, done, recovered)
                if on_line:
                    on_line(piece)
            returncode = process.wait()
    seconds = time.monotonic() - started

    # refusals
    where = f"its output is in {log}"
    if reading.errors:
        raise error(f"{deck}: ngspice reported: {reading.errors[0]} (error line 1 of {len(reading.errors)}); {where}")
    if reading.fallbacks:
        raise error(f"{deck}: gmin and source stepping failed and ngspice took an operating point from a transient "
                    f"({reading.fallbacks[0]}); {where}")
    if reading.unread:
        raise error(f"{deck}: unparsed count of Newton iterations: {reading.unread[0]}; {where}")
    if returncode != 0:
        raise error(f"{deck}: ngspice exited with {returncode}; {where}")
    if not reading.finished:
        raise error(f"{deck}: ngspice stopped before the end of the deck, with no line {done!r}; {where}")
    if raw is not None and not raw.is_file():
        raise error(f"{deck}: ngspice wrote no {raw}; {where}")
    if raw is not None and raw.stat().st_size == 0:
        raise error(f"{deck}: ngspice wrote an empty {raw}; {where}")
    return Result(seconds, reading.iterations, reading.recovered, "".join(lines), log)
