import os
import queue
import re
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from watl import pdk

NGSPICE = "ngspice"

# Corner sections of the kit, by device family
SECTIONS = {
    "mos": ("cornerMOSlv.lib", "cornerMOShv.lib"),
    "res": ("cornerRES.lib",),
    "cap": ("cornerCAP.lib",),
    "hbt": ("cornerHBT.lib",),
    "dio": ("cornerDIO.lib",),
}
CHOICES = {
    "mos": ("tt", "ss", "ff", "sf", "fs"),
    "res": ("typ", "wcs", "bcs"),
    "cap": ("typ", "wcs", "bcs"),
    "hbt": ("typ", "wcs", "bcs"),
    "dio": ("tt", "ss", "ff"),
}

# Lines of ngspice output that end a run as failed
FAILURES = re.compile(
    r"(^\s*error\b|\berror:|fatal|singular matrix|timestep too small|iteration limit|no convergence"
    r"|gmin stepping failed|source stepping failed|simulation\(s\) aborted|measure.*failed|\bfailed!"
    r"|no such vector|not parsed|unknown (?:subckt|model|parameter|device)|could not find|can't find"
    r"|cannot open|undefined|is not available|invalid)",
    re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)")


class SimError(RuntimeError):
    """An ngspice run that failed; the message names the deck and the line."""


@dataclass
class Deck:
    name: str
    text: str
    seed: int = 1

    def __post_init__(self):
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", self.name):
            raise SimError(f"deck name {self.name!r}: letters, digits, '_', '.' and '-' only")
        if not self.text.strip():
            raise SimError(f"{self.name}.cir: the deck is empty")

    def written(self):
        """The deck as run: the seed goes in under the title, because ngspice draws .param values before
        it reads rndseed from .spiceinit."""
        title, _, body = self.text.partition("\n")
        return f"{title}\n.option seed={int(self.seed)}\n{body.rstrip()}\n"


@dataclass
class Result:
    deck: Deck
    folder: Path
    output: str
    figures: dict = field(default_factory=dict)

    def figure(self, name):
        if name not in self.figures:
            raise SimError(f"{self.deck.name}.cir: ngspice printed no figure {name!r}")
        return self.figures[name]

    def table(self, filename):
        return read_wrdata(self.folder / filename, deck=self.deck.name)


def corner_libs(mos=None, res=None, cap=None, hbt=None, dio=None):
    """The .lib lines of the kit for the given corner of each family, by absolute path."""
    models = pdk.kit_root() / "libs.tech" / "ngspice" / "models"
    lines = []
    for family, choice in (("mos", mos), ("res", res), ("cap", cap), ("hbt", hbt), ("dio", dio)):
        if choice is None:
            continue
        if choice not in CHOICES[family]:
            raise SimError(f"{family} corner {choice!r}: one of {', '.join(CHOICES[family])}")
        for library in SECTIONS[family]:
            lines.append(f".lib {models / library} {family}_{choice}")
    return "\n".join(lines)


def spiceinit(seed=1):
    """Loads every OSDI model of the kit by absolute path, so neither PDK nor HOME matters."""
    osdi = pdk.kit_root() / "libs.tech" / "ngspice" / "osdi"
    models = sorted(osdi.glob("*.osdi"))
    if not models:
        raise SimError(f"no OSDI models in {osdi}")
    lines = ["set num_threads=1", f"set rndseed={int(seed)}"]
    lines += [f"osdi '{model}'" for model in models]
    return "\n".join(lines) + "\n"


def version():
    """The version line of the ngspice that runs every deck."""
    try:
        done = subprocess.run([NGSPICE, "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise SimError(f"{NGSPICE} is not installed") from None
    for line in done.stdout.splitlines():
        found = re.search(r"(ngspice-\S+.*\S)", line)
        if found:
            return found.group(1)
    raise SimError(f"{NGSPICE} -v printed no version line")


def run(deck, folder):
    """Runs one deck in its folder and returns its figures; any failure raises SimError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(deck.seed))
    source = folder / f"{deck.name}.cir"
    source.write_text(deck.written())

    # HOME is the run folder so that no .spiceinit of the user's is read
    environment = dict(os.environ, HOME=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([NGSPICE, "-b", source.name], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SimError(f"{source.name}: {NGSPICE} is not installed") from None
    output = done.stdout + done.stderr
    (folder / f"{deck.name}.log").write_text(output)

    failed = [line for line in output.splitlines() if FAILURES.search(line) and not line.startswith("Circuit:")]
    if failed:
        raise SimError(_locate(deck.name, deck.written(), failed[0]))
    if done.returncode != 0:
        raise SimError(f"{source.name}: ngspice exited with {done.returncode}, last line: "
                       f"{_last_line(output)!r}")

    figures = {}
    for line in output.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return Result(deck, folder, output, figures)


def run_many(decks, root, workers=None):
    """Runs decks on `workers` ngspice processes, each worker in its own folder; results in order."""
    decks = list(decks)
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise SimError("two decks share a name: " + ", ".join(sorted({n for n in names if names.count(n) > 1})))
    if workers is None:
        workers = len(os.sched_getaffinity(0))
    workers = max(1, min(int(workers), len(decks) or 1))

    jobs = queue.Queue()
    for index, deck in enumerate(decks):
        jobs.put((index, deck))
    results = [None] * len(decks)
    errors = []

    def work(number):
        folder = Path(root) / f"w{number}"
        while not errors:
            try:
                index, deck = jobs.get_nowait()
            except queue.Empty:
                return
            try:
                results[index] = run(deck, folder)
            except SimError as error:
                errors.append(error)

    threads = [threading.Thread(target=work, args=(number,)) for number in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return results


def read_wrdata(path, deck=None):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by vector name."""
    path = Path(path)
    where = f"{deck}.cir: {path.name}" if deck else str(path)
    if not path.is_file():
        raise SimError(f"{where}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimError(f"{where}: no data rows")
    header = lines[0]
    if any(len(row) != len(header) for row in lines[1:]):
        raise SimError(f"{where}: rows do not match the header of {len(header)} columns")
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise SimError(f"{where}: unreadable value ({error})") from None
    if not np.all(np.isfinite(rows)):
        raise SimError(f"{where}: a value is not finite")
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name, rows[:, index])
    return columns


def _locate(name, text, failure):
    """Names the deck line that a failure quotes, or else the one sharing most words with it."""
    common = {"error", "measure", "meas", "failed", "out", "of", "interval", "no", "such", "vector", "the", "in",
              "let", "print", "dc", "ac", "tran", "op", "when", "at"}
    words = {word for word in re.findall(r"[A-Za-z_][\w.]*", failure) if word.lower() not in common}
    best, best_score = None, 0
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or number == 1:
            continue
        if stripped in failure:
            return f"{name}.cir line {number} ({stripped}): {failure.strip()}"
        score = len(words & set(re.findall(r"[A-Za-z_][\w.]*", stripped)))
        if score > best_score:
            best, best_score = (number, stripped), score
    if best:
        return f"{name}.cir line {best[0]} ({best[1]}): {failure.strip()}"
    return f"{name}.cir: {failure.strip()}"


def _last_line(output):
    lines = [line for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else ""
