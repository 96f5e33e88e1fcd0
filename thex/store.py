"""Stored VBIC results of the playback, keyed by a hash of every input that decides them.

The key is a sha256 over the rendered VBIC deck, the files it reaches through .include and .lib
(contents only, never paths), the run folder's .spiceinit, the ngspice version line, the corner
section and temperature, and the store's format. An entry holds exactly ngspice's own outputs of
that deck and a manifest with their checksums. The playback copies an entry into its run folder
and parses it as it parses a fresh run.
"""

import hashlib
import json
import os
import re
import shlex
import shutil
from pathlib import Path

from . import spice

FORMAT = 1
FOLDER = "playback_store"
MANIFEST = "manifest.json"

REFERENCE = re.compile(r"\s*\.(inc\w*|lib\w*)(\s+(.*))?$", re.IGNORECASE)
END_SECTION = re.compile(r"\s*\.endl\b", re.IGNORECASE)
PLAIN_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.]*")


class StoreError(RuntimeError):
    pass


# key

def _feed(hasher, label, data):
    if isinstance(data, str):
        data = data.encode()
    hasher.update(f"{label} {len(data)}\n".encode())
    hasher.update(data)


def _words(line, where):
    try:
        return shlex.split(line)
    except ValueError as error:
        raise StoreError(f"{where}: cannot read {line.strip()!r}: {error}") from None


def _reach(lines, section, where):
    """For each line, whether ngspice reads it: outside every .lib block for a file that is
    included, inside the named block for a .lib reference."""
    reached, inside, found = [], None, False
    for raw in lines:
        text = raw.decode("utf-8", errors="replace")
        match = REFERENCE.match(text)
        if match and match.group(1).lower().startswith("lib") and len(_words(match.group(3) or "", where)) == 1:
            inside = _words(match.group(3), where)[0].lower()
            found = found or inside == (section or "").lower()
            reached.append(False)
        elif END_SECTION.match(text):
            inside = None
            reached.append(False)
        else:
            reached.append(inside == section.lower() if section else inside is None)
    if section and not found:
        raise StoreError(f"{where} has no section {section}")
    return reached


def _reference(text, folder, where):
    """(kind, path, section) of an .include or .lib FILE SECTION line, else None."""
    match = REFERENCE.match(text)
    if not match:
        return None
    words = _words(match.group(3) or "", where)
    if match.group(1).lower().startswith("inc"):
        if not words:
            raise StoreError(f"{where}: {text.strip()!r} names no file")
        return "include", folder / words[0], None
    if len(words) >= 2:
        return "lib", folder / words[0], words[1]
    return None


def _digest(data, folder, section, where, cache, stack):
    """Digest of one file's text: each line it reaches that names a file is replaced by the
    digest of that file, so a path never enters the key and a content always does."""
    hasher = hashlib.sha256()
    _feed(hasher, "section", section or "")
    lines = data.split(b"\n")
    for raw, reached in zip(lines, _reach(lines, section, where)):
        reference = _reference(raw.decode("utf-8", errors="replace"), folder, where) if reached else None
        if reference is None:
            _feed(hasher, "line", raw)
            continue
        kind, path, child_section = reference
        _feed(hasher, kind, f"{child_section or ''} {_file_digest(path, child_section, cache, stack)}")
    return hasher.hexdigest()


def _file_digest(path, section, cache, stack):
    path = Path(os.path.abspath(path))
    node = (path, (section or "").lower())
    if node in stack:
        raise StoreError(f"{path} reaches itself through .include or .lib")
    if node not in cache:
        try:
            data = path.read_bytes()
        except OSError as error:
            raise StoreError(f"cannot read {path} for the VBIC store key: {error.strerror or error}") from None
        cache[node] = _digest(data, path.parent, section, path, cache, stack | {node})
    return cache[node]


def key(deck, section, temp_c):
    """Key of the VBIC deck at path deck, run in its own folder, for a corner section at temp_c."""
    deck = Path(deck)
    hasher = hashlib.sha256()
    _feed(hasher, "format", str(FORMAT))
    _feed(hasher, "ngspice", spice.version())
    spiceinit = deck.parent / ".spiceinit"
    try:
        _feed(hasher, "spiceinit", spiceinit.read_bytes())
    except OSError as error:
        raise StoreError(f"cannot read {spiceinit} for the VBIC store key: {error.strerror or error}") from None
    _feed(hasher, "corner", f"{section} {float(temp_c)!r}")
    _feed(hasher, "deck", _file_digest(deck, None, {}, frozenset()))
    return hasher.hexdigest()


# entries

def entry(root, name):
    return Path(root) / FOLDER / name


def _checksum(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def fetch(root, name, folder):
    """Copy a stored entry's files into folder and return their names, after checking the manifest
    against the key and each file against its checksum; any difference raises StoreError."""
    here = entry(root, name)
    try:
        manifest = json.loads((here / MANIFEST).read_text())
    except (OSError, ValueError) as error:
        raise StoreError(f"unreadable manifest in {here}: {error}") from None
    if not isinstance(manifest, dict) or manifest.get("format") != FORMAT or manifest.get("key") != name:
        raise StoreError(f"manifest in {here} is for another key or format")
    files = manifest.get("files")
    if not isinstance(files, dict) or not files or any(not PLAIN_NAME.fullmatch(file) for file in files):
        raise StoreError(f"manifest in {here} has no proper list of files")

    for file, checksum in files.items():
        try:
            found = _checksum(here / file)
        except OSError as error:
            raise StoreError(f"stored file {here / file} is unreadable: {error.strerror or error}") from None
        if found != checksum:
            raise StoreError(f"stored file {here / file} does not match its checksum")
    copied = []
    try:
        for file in files:
            shutil.copyfile(here / file, Path(folder) / file)
            copied.append(file)
    except OSError:
        for file in copied:
            (Path(folder) / file).unlink(missing_ok=True)
        raise
    return copied


def save(root, name, files, folder):
    """Write an entry from a run folder: into a folder beside it first, renamed when complete."""
    final = entry(root, name)
    final.parent.mkdir(parents=True, exist_ok=True)
    work = final.parent / f".{name}.tmp{os.getpid()}"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    try:
        checksums = {}
        for file in files:
            shutil.copyfile(Path(folder) / file, work / file)
            checksums[file] = _checksum(work / file)
        (work / MANIFEST).write_text(json.dumps({"format": FORMAT, "key": name, "files": checksums}, indent=1) + "\n")
        shutil.rmtree(final, ignore_errors=True)
        try:
            os.replace(work, final)
        except OSError:
            # another playback stored the same key in the meantime; its entry is kept
            if not final.is_dir():
                raise
    finally:
        shutil.rmtree(work, ignore_errors=True)


def discard(root, name):
    shutil.rmtree(entry(root, name), ignore_errors=True)
