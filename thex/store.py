"""Stored VBIC results of the playback, keyed by a hash of every input that decides them.

The key is a sha256 over the rendered VBIC deck and the circuit files that its control block
sources, the files they reach through .include and .lib (contents only, never paths), the run folder's .spiceinit and the bytes of the OSDI files that it
loads, the ngspice version line and the bytes of its binary, the corner section and temperature,
and the store's format. An entry is one uncompressed tar archive that holds exactly ngspice's own
outputs of that deck and a manifest with their checksums. The playback parses the members from
memory with the parser that reads a fresh run's files.
"""

import hashlib
import io
import json
import os
import re
import shlex
import tarfile
from pathlib import Path

from . import kit, spice

FORMAT = 3
FOLDER = "playback_store"
MANIFEST = "manifest.json"

REFERENCE = re.compile(r"\s*\.(inc\w*|lib\w*)(\s+(.*))?$", re.IGNORECASE)
END_SECTION = re.compile(r"\s*\.endl\b", re.IGNORECASE)
PLAIN_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.]*")
OSDI_COMMAND = re.compile(r"\s*(?:pre_)?osdi\s+(.*?)\s*$", re.IGNORECASE)
VARIABLE = re.compile(r"\$(?:\{(\w+)\}|(\w+))")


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


def _digest(data, folder, section, where, cache, stack, files):
    """Digest of one file's text: each line it reaches that names a file is replaced by the
    digest of that file, so a path never enters the key and a content always does. files gains
    every file that the text reaches, with its size and time of change."""
    hasher = hashlib.sha256()
    _feed(hasher, "section", section or "")
    lines = data.split(b"\n")
    for raw, reached in zip(lines, _reach(lines, section, where)):
        reference = _reference(raw.decode("utf-8", errors="replace"), folder, where) if reached else None
        if reference is None:
            _feed(hasher, "line", raw)
            continue
        kind, path, child_section = reference
        _feed(hasher, kind, f"{child_section or ''} {_file_digest(path, child_section, cache, stack, files)}")
    return hasher.hexdigest()


def _stamp(path):
    status = path.stat()
    return status.st_size, status.st_mtime_ns


def _unchanged(files):
    try:
        return all(_stamp(file) == stamp for file, stamp in files)
    except OSError:
        return False


# Digests kept for the process, each with the size and time of change of every file it reached: a
# playback keys some forty decks that reach the same kit files.
_FILE_DIGESTS = {}


def _file_digest(path, section, cache, stack, files):
    path = Path(os.path.abspath(path))
    node = (path, (section or "").lower())
    if node in stack:
        raise StoreError(f"{path} reaches itself through .include or .lib")
    if node not in cache:
        try:
            kept = _FILE_DIGESTS.get(node)
            if kept is None or not _unchanged(kept[1]):
                reached = {(path, _stamp(path))}
                digest = _digest(path.read_bytes(), path.parent, section, path, cache, stack | {node}, reached)
                kept = _FILE_DIGESTS[node] = (digest, frozenset(reached))
        except OSError as error:
            raise StoreError(f"cannot read {path} for the VBIC store key: {error.strerror or error}") from None
        cache[node] = kept
    files |= cache[node][1]
    return cache[node][0]


_BYTES_DIGESTS = {}


def _bytes_digest(path):
    """sha256 of a binary file's bytes, computed once per path, size and time of change."""
    path = Path(path).resolve()
    try:
        status = path.stat()
        tag = (path, status.st_size, status.st_mtime_ns)
        if tag not in _BYTES_DIGESTS:
            _BYTES_DIGESTS[tag] = _checksum(path.read_bytes())
    except OSError as error:
        raise StoreError(f"cannot read {path} for the VBIC store key: {error.strerror or error}") from None
    return _BYTES_DIGESTS[tag]


def _expand(word, environment, where):
    def value(match):
        name = match.group(1) or match.group(2)
        if name not in environment:
            raise StoreError(f"{where}: {word!r} names ${name}, which is not set")
        return environment[name]
    return VARIABLE.sub(value, word)


def osdi_files(spiceinit, environment):
    """The files that the osdi commands of a .spiceinit load, with its variables expanded from the
    environment that ngspice runs in; relative names are taken from the run folder."""
    spiceinit = Path(spiceinit)
    files = []
    for number, line in enumerate(spiceinit.read_text(errors="replace").splitlines(), start=1):
        match = OSDI_COMMAND.match(line)
        if not match:
            continue
        where = f"{spiceinit}:{number}"
        words = _words(match.group(1), where)
        if not words:
            raise StoreError(f"{where}: an osdi command that names no file")
        files += [spiceinit.parent / _expand(word, environment, where) for word in words]
    return files


_VERSIONS = {}


def _version():
    """ngspice's version line, asked once per binary."""
    binary = spice.ngspice()
    if binary not in _VERSIONS:
        _VERSIONS[binary] = spice.version()
    return _VERSIONS[binary]


def key(deck, section, temp_c, environment=None, sourced=()):
    """Key of the VBIC deck at path deck, run in its own folder, for a corner section at temp_c;
    environment is the one that ngspice runs in, the kit's by default. sourced are the circuit files
    that the deck's control block loads with 'source', which the key's reading of .include and .lib
    lines does not reach."""
    deck = Path(deck)
    environment = kit.spice_env() if environment is None else environment
    hasher = hashlib.sha256()
    _feed(hasher, "format", str(FORMAT))
    _feed(hasher, "ngspice", _version())
    _feed(hasher, "ngspice binary", _bytes_digest(spice.ngspice()))
    spiceinit = deck.parent / ".spiceinit"
    try:
        _feed(hasher, "spiceinit", spiceinit.read_bytes())
    except OSError as error:
        raise StoreError(f"cannot read {spiceinit} for the VBIC store key: {error.strerror or error}") from None
    for path in osdi_files(spiceinit, environment):
        _feed(hasher, "osdi", _bytes_digest(path))
    _feed(hasher, "corner", f"{section} {float(temp_c)!r}")
    cache, files = {}, set()
    _feed(hasher, "deck", _file_digest(deck, None, cache, frozenset(), files))
    for path in sourced:
        _feed(hasher, "sourced", _file_digest(path, None, cache, frozenset(), files))
    return hasher.hexdigest()


# entries

def entry(root, name):
    return Path(root) / FOLDER / f"{name}.tar"


def _checksum(data):
    return hashlib.sha256(data).hexdigest()


def _members(path):
    """{name: bytes} of every member of an uncompressed archive, each of which must be a plain file
    that appears once."""
    try:
        data = path.read_bytes()
        with tarfile.open(fileobj=io.BytesIO(data), mode="r:") as archive:
            members = archive.getmembers()
    except (OSError, tarfile.TarError) as error:
        raise StoreError(f"unreadable archive {path}: {error}") from None
    contents = {}
    for member in members:
        if not member.isfile() or member.name in contents:
            raise StoreError(f"{path} holds {member.name} twice or not as a plain file")
        contents[member.name] = data[member.offset_data:member.offset_data + member.size]
    return contents


def fetch(root, name):
    """The stored outputs of a key as {file name: text}, after checking the manifest against the key
    and each member against its checksum; any difference raises StoreError."""
    path = entry(root, name)
    contents = _members(path)
    try:
        manifest = json.loads(contents.pop(MANIFEST))
    except (KeyError, ValueError) as error:
        raise StoreError(f"unreadable manifest in {path}: {error}") from None
    if not isinstance(manifest, dict) or manifest.get("format") != FORMAT or manifest.get("key") != name:
        raise StoreError(f"manifest in {path} is for another key or format")
    files = manifest.get("files")
    if not isinstance(files, dict) or not files or any(not PLAIN_NAME.fullmatch(file) for file in files):
        raise StoreError(f"manifest in {path} has no proper list of files")

    for file, checksum in files.items():
        if file not in contents:
            raise StoreError(f"stored file {path}/{file} is missing from the archive")
        if _checksum(contents[file]) != checksum:
            raise StoreError(f"stored file {path}/{file} does not match its checksum")
    unlisted = sorted(set(contents) - set(files))
    if unlisted:
        raise StoreError(f"{path} holds {', '.join(unlisted)}, which its manifest does not list")
    try:
        return {file: contents[file].decode() for file in files}
    except UnicodeDecodeError as error:
        raise StoreError(f"a stored file in {path} is not text: {error}") from None


def _add(archive, name, data):
    # fixed owner, mode and time, so that the same outputs give the same archive
    member = tarfile.TarInfo(name)
    member.size = len(data)
    member.mode = 0o644
    archive.addfile(member, io.BytesIO(data))


def save(root, name, files, folder):
    """Write an entry from the named files of a run folder: archived beside it first, renamed when
    complete."""
    final = entry(root, name)
    final.parent.mkdir(parents=True, exist_ok=True)
    work = final.with_name(f".{final.name}.tmp{os.getpid()}")
    try:
        contents = {file: (Path(folder) / file).read_bytes() for file in files}
        manifest = {"format": FORMAT, "key": name, "files": {file: _checksum(data) for file, data in contents.items()}}
        with tarfile.open(work, "w", format=tarfile.USTAR_FORMAT) as archive:
            _add(archive, MANIFEST, (json.dumps(manifest, indent=1) + "\n").encode())
            for file, data in contents.items():
                _add(archive, file, data)
        os.replace(work, final)
    finally:
        work.unlink(missing_ok=True)


def discard(root, name):
    entry(root, name).unlink(missing_ok=True)
