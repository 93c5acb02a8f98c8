# ----------------------------------------------------------------------------
# cache.py
# Result cache keyed by the harness, the request's values and the deck code
# ----------------------------------------------------------------------------

import functools
import hashlib
import json
import os
import re
import sqlite3
import sys
import threading
from importlib import resources
from pathlib import Path

from dovet.characterise.decks import TEMPLATES, Harness
from dovet.errors import DigestError, KitError
from dovet.characterise.sequential import ClockedRequest
from dovet.characterise.worker import Edges, LeakageRequest, SwitchRequest

# ".lib NAME" alone opens a section; ".lib FILE SECTION" and ".include FILE" read a file
INCLUDE = re.compile(r'^\s*\.(?:inc|include)\s+"?([^"\s]+)"?', re.IGNORECASE)
LIBRARY = re.compile(r'^\s*\.lib\s+"?([^"\s]+)"?\s+\w+', re.IGNORECASE)

LOOKUP_CHUNK = 500          # keys a query; SQLite takes at most 32766 values a statement

# init file lines: modules, and the variables that guard them
MODULE  = re.compile(r'^\s*(?:codemodel|osdi)\s+"?([^"\s]+)"?', re.IGNORECASE)
UNSET   = re.compile(r'^\s*unset\s+(\w+)', re.IGNORECASE)
SET     = re.compile(r'^\s*set\s+(\w+)', re.IGNORECASE)
IF      = re.compile(r'^\s*if\s+(.*)$', re.IGNORECASE)
END     = re.compile(r'^\s*end\b', re.IGNORECASE)


def included_files(path: Path, data: str, through_library: bool) -> list[tuple[int, Path, bool]]:
    """Line, path and reading of every file that a SPICE file reads, where ngspice 45 finds it.

    ngspice opens a file named by `.lib FILE SECTION` at its real path, so a
    link's includes come from the target's folder, but a file named by
    `.include` at the path as written, so its includes come from the link's
    folder. The reading (True for `.lib`) travels with each path.

    ngspice 45 also adds the folder of every file it reads to sourcepath and
    tries a relative name there before the including file's folder. That
    search is not followed, so a name that two such folders both hold can be
    read from another folder than the one hashed (a listed miss in
    tests/test_index_file.py).
    """
    folder = (path.resolve() if through_library else path).parent
    found = []
    for number, line in enumerate(data.splitlines(), start=1):
        match = INCLUDE.match(line)
        if match:
            found.append((number, folder / match.group(1), False))
            continue
        match = LIBRARY.match(line)
        if match:
            found.append((number, folder / match.group(1), True))
    return found


def reading_key(path: Path, through_library: bool) -> tuple[Path, bool]:
    """The file as both digests follow it, which guards their repeats.

    A `.lib` file is keyed by its real path, because its includes come from
    the target's folder. An `.include` file is keyed by its path as written,
    with only its folder resolved, so two links to one file in two folders
    are hashed apart, each with its own neighbours. Resolving the folder
    keeps the keys finite, so an include loop ends.
    """
    path = Path(path)
    if through_library:
        return path.resolve(), True
    return path.parent.resolve() / path.name, False


def file_digest(path: Path, seen: set | None = None, through_library: bool = False) -> str:
    """Content hash of a SPICE file and, recursively, of every file it reads."""
    seen = set() if seen is None else seen
    path = Path(path)
    key = reading_key(path, through_library)
    hasher = hashlib.sha256(str(key[0]).encode())
    if key in seen:
        return hasher.hexdigest()
    seen.add(key)
    data = path.resolve().read_bytes()
    hasher.update(data)
    for number, included, library in included_files(path, data.decode(errors="replace"), through_library):
        if not included.is_file():
            raise KitError(f"{path}:{number}: included file {included} is missing")
        hasher.update(file_digest(included, seen, library).encode())
    return hasher.hexdigest()


def request_values(request) -> str:
    """Every value of a request but its context, which only names the run.

    A deck is rendered from the harness and these values by the code of
    decks.py and worker.py, and the measurement reads them too; that code is
    part of the environment digest, so equal values give equal decks.
    """
    if not isinstance(request, (SwitchRequest, LeakageRequest, ClockedRequest)):
        raise TypeError(type(request).__name__)
    values = [type(request).__name__]
    for name, value in vars(request).items():
        if name == "context":
            continue
        if type(value) is dict:
            value = sorted(value.items())
        elif type(value) is Edges:
            value = edges_text(value)
        values.append((name, value))
    return repr(values)


# thresholds are one object a cell, and a dataclass repr costs more than the rest of a key
@functools.lru_cache(maxsize=64)
def edges_text(edges: Edges) -> str:
    return repr(edges)


def request_key(environment: str, harness: Harness, request) -> str:
    hasher = hashlib.sha256(environment.encode())
    hasher.update(harness.digest.encode())
    hasher.update(request_values(request).encode())
    return hasher.hexdigest()


class Cache:
    """SQLite store of run results; every write is one transaction."""

    def __init__(self, path: Path, environment: str):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.environment = environment
        self.lock = threading.Lock()
        self.connection = sqlite3.connect(self.path, check_same_thread=False, isolation_level=None)
        self.connection.execute("PRAGMA journal_mode=WAL")
        self.connection.execute("CREATE TABLE IF NOT EXISTS result (key TEXT PRIMARY KEY, value TEXT NOT NULL)")
        self.hits = 0
        self.misses = 0

    def key(self, harness: Harness, request) -> str:
        return request_key(self.environment, harness, request)

    def keys(self, harness: Harness, requests: list) -> list[str]:
        return [self.key(harness, request) for request in requests]

    def get(self, keys: list[str]) -> dict:
        """Stored results of the keys that the cache holds, LOOKUP_CHUNK keys a query."""
        found = {}
        with self.lock:
            for start in range(0, len(keys), LOOKUP_CHUNK):
                chunk = keys[start:start + LOOKUP_CHUNK]
                marks = ",".join("?" * len(chunk))
                for key, value in self.connection.execute(
                        f"SELECT key, value FROM result WHERE key IN ({marks})", chunk):
                    found[key] = json.loads(value)
            self.hits += sum(1 for key in keys if key in found)
            self.misses += sum(1 for key in keys if key not in found)
        return found

    def put(self, items: dict) -> None:
        with self.lock:
            self.connection.execute("BEGIN")
            try:
                self.connection.executemany("INSERT OR REPLACE INTO result VALUES (?, ?)",
                                            [(key, json.dumps(value)) for key, value in items.items()])
                self.connection.execute("COMMIT")
            except BaseException:
                self.connection.execute("ROLLBACK")
                raise

    def close(self) -> None:
        self.connection.close()


def init_files(libngspice: str, home: str | None = None) -> list[Path]:
    """Init files that libngspice reads when it starts, and the modules they load.

    libngspice reads scripts/spinit from its data folder (or $SPICE_SCRIPTS)
    and then ~/.spiceinit. Workers start in a fresh run folder, so no
    .spiceinit of the current folder is read. A codemodel or osdi line counts
    unless it stands in an `if $?NAME` branch whose NAME an earlier line
    unsets. Any other branch counts as taken, because which of them runs
    depends on how ngspice was built.
    """
    library = Path(libngspice).resolve()
    scripts = os.environ.get("SPICE_SCRIPTS") or str(library.parent.parent / "share" / "ngspice" / "scripts")
    spinit = Path(scripts) / "spinit"
    if not spinit.is_file():
        raise KitError(f"ngspice init file {spinit} is missing (set SPICE_SCRIPTS to the folder that holds spinit)")
    files = [spinit]
    user = Path(home if home is not None else os.path.expanduser("~")) / ".spiceinit"
    if user.is_file():
        files.append(user)
    modules = []
    unset: set = set()
    for path in files:
        taken: list[bool] = []
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            if match := UNSET.match(line):
                unset.add(match.group(1))
            elif match := SET.match(line):
                unset.discard(match.group(1))
            elif match := IF.match(line):
                guard = re.fullmatch(r"\$\?(\w+)", match.group(1).strip())
                taken.append(not (guard and guard.group(1) in unset))
            elif END.match(line):
                if not taken:
                    raise KitError(f"{path}:{number}: 'end' without 'if'")
                taken.pop()
            elif (match := MODULE.match(line)) and all(taken):
                module = (path.parent / match.group(1)).resolve()
                if not module.is_file():
                    raise KitError(f"{path}:{number}: module {module} is missing")
                modules.append(module)
    return files + modules


# ----------------------------------------------------------------------------
# Code and kit files of both digests
# ----------------------------------------------------------------------------

def package_root() -> Path:
    return Path(str(resources.files("dovet")))


def listed(folder: Path, pattern: str) -> list[Path]:
    if not folder.is_dir():
        raise DigestError(f"folder {folder} is missing")
    found = sorted(folder.glob(pattern), key=lambda path: path.name)
    if not found:
        raise DigestError(f"folder {folder} holds no {pattern}")
    return found


def imported_modules(package: str) -> set[str]:
    """Names of the modules of a dovet subpackage that this process has imported."""
    prefix = f"dovet.{package}."
    return {name[len(prefix):] for name in sys.modules if name.startswith(prefix) and "." not in name[len(prefix):]}


def code_files(kit, package: Path | None = None) -> dict[str, list[Path]]:
    """Files that the index digest's code part and the cache environment both take, by group.

    modules are dovet/characterise/*.py, kits dovet/kits/*.py and templates
    dovet/characterise/decks/*.sp, each folder listed and sorted by name.
    init and osdi are the kit's ngspice init files and OSDI modules, in the
    kit's order. package is the dovet folder, the imported one by default.
    """
    package = Path(package) if package is not None else package_root()
    files = {"modules":   listed(package / "characterise", "*.py"),
             "kits":      listed(package / "kits", "*.py"),
             "templates": listed(package / "characterise" / "decks", "*.sp"),
             "init":      [Path(path) for path in kit.init_files()],
             "osdi":      [Path(path) for path in kit.osdi_modules()]}

    # A module that runs but is not listed would leave both digests, so a
    # module or template that the code names must be a file of the folder.
    expected = {"modules":   [f"{name}.py" for name in sorted(imported_modules("characterise"))],
                "kits":      [f"{name}.py" for name in sorted(imported_modules("kits"))],
                "templates": [f"{name}.sp" for name in TEMPLATES]}
    for group, names in expected.items():
        present = {path.name for path in files[group]}
        missing = [name for name in names if name not in present]
        if missing:
            folder = files[group][0].parent
            raise DigestError(f"{folder} has no {', '.join(missing)}, which the bench reads")
    return files


def code_digest(kit, package: Path | None = None) -> str:
    """Hash of the contents of code_files, group by group; no path enters it."""
    hasher = hashlib.sha256()
    for group, paths in code_files(kit, package).items():
        part = hashlib.sha256()
        for path in paths:
            try:
                data = path.read_bytes()
            except OSError as error:
                kind = KitError if group in ("init", "osdi") else DigestError
                raise kind(f"{group} file {path} cannot be read: {error}") from None
            part.update(hashlib.sha256(data).digest())
        hasher.update(part.digest())
    return hasher.hexdigest()


def environment_digest(kit, libngspice: str, package: Path | None = None) -> str:
    """What every key shares: models, netlist, ngspice's init files and modules, ngspice and code_files."""
    hasher = hashlib.sha256()
    for path in kit.input_files():
        hasher.update(file_digest(path, through_library=kit.read_as_library(path)).encode())
    for path in init_files(libngspice):
        hasher.update(str(path).encode())
        hasher.update(Path(path).read_bytes())
    hasher.update(Path(libngspice).resolve().read_bytes())
    hasher.update(code_digest(kit, package).encode())
    return hasher.hexdigest()
