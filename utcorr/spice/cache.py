# ------------------------------------------------------------------
# cache.py : SHA-256 keyed store of measured results
# ------------------------------------------------------------------
import fcntl
import hashlib
import json
import re
import sqlite3
from pathlib import Path

# SQLite waits this long for another writer's lock before it raises. It is a
# lock wait inside the database library, not a limit on any simulation.
BUSY_TIMEOUT_MS = 60000

KEY_PATTERN = re.compile(r"^[0-9a-f]{64}$")

SCHEMA = """
CREATE TABLE IF NOT EXISTS results (
    key        TEXT PRIMARY KEY,
    payload    TEXT NOT NULL,
    check_hash TEXT NOT NULL
)
"""


class CacheError(Exception):
    """A cache key could not be formed or the cache file could not be used."""


def check_hash(key, payload_text):
    return hashlib.sha256(f"{key}\n{payload_text}".encode()).hexdigest()


def file_hash(path):
    path = Path(path)
    if not path.is_file():
        raise CacheError(f"included file {path} does not exist or is not a file")
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


class Cache:
    """Results keyed by deck, included file content, ngspice version, options, measures and
    stimulus."""

    def __init__(self, path):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.hits      = 0
        self.misses    = 0
        self.discarded = 0

        # SQLite can answer busy without waiting while two processes switch a
        # new file to WAL at once, so every open of the cache is
        # serialised through a lock file beside the cache.
        lock_path = self.path.with_name(self.path.name + ".lock")
        with open(lock_path, "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            try:
                self.connection = sqlite3.connect(
                    self.path, timeout=BUSY_TIMEOUT_MS / 1000, isolation_level=None)
                self.connection.execute(f"PRAGMA busy_timeout = {BUSY_TIMEOUT_MS}")
                mode = self.connection.execute("PRAGMA journal_mode").fetchone()[0]
                if mode.lower() != "wal":
                    mode = self.connection.execute("PRAGMA journal_mode = WAL").fetchone()[0]
                self.connection.execute(SCHEMA)
            except sqlite3.DatabaseError as error:
                raise CacheError(f"cannot open result cache {self.path}: {error}") from error
            finally:
                fcntl.flock(lock, fcntl.LOCK_UN)
        if mode.lower() != "wal":
            raise CacheError(f"result cache {self.path} refused WAL mode (got {mode})")

    # ------------------------------------------------------------------
    # Key
    # ------------------------------------------------------------------
    @staticmethod
    def key(deck_text, included_files, ngspice_version, options, stimulus="", measures=""):
        if not ngspice_version:
            raise CacheError("ngspice version is empty; a key needs the version that ran")

        # Included files are keyed by content, so their paths are replaced by their hashes
        # and one stimulus gets one key in every worker's run folder.
        hashes = {str(path): file_hash(path) for path in included_files}
        for path in sorted(hashes, key=len, reverse=True):
            deck_text = deck_text.replace(path, f"<sha256 {hashes[path]}>")

        # Each field is framed by its name and length so that no two
        # different inputs give the same byte stream.
        digest = hashlib.sha256()

        def field(name, text):
            data = text.encode()
            digest.update(f"{name} {len(data)}\n".encode())
            digest.update(data)

        field("deck", deck_text)
        for path in included_files:
            field("include", hashes[str(path)])
        field("ngspice", ngspice_version)
        field("options", options)
        field("measures", measures)
        field("stimulus", stimulus)
        return digest.hexdigest()

    # ------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------
    def get(self, key):
        row = self.connection.execute(
            "SELECT key, payload, check_hash FROM results WHERE key = ?", (key,)).fetchone()
        if row is None:
            self.misses += 1
            return None

        stored_key, payload_text, stored_check = row
        if check_hash(stored_key, payload_text) != stored_check:
            # Delete only the row that was read, because another worker may
            # have rewritten the key with a sound row in the meantime.
            self.connection.execute(
                "DELETE FROM results WHERE key = ? AND payload = ? AND check_hash = ?",
                (stored_key, payload_text, stored_check))
            self.discarded += 1
            self.misses += 1
            return None

        self.hits += 1
        return json.loads(payload_text)

    def put(self, key, payload):
        if not isinstance(key, str) or not KEY_PATTERN.match(key):
            raise ValueError(f"cache key {key!r} is not a SHA-256 hex digest")
        if not isinstance(payload, dict):
            raise ValueError(f"cache payload for {key} is a {type(payload).__name__}, not a dict")
        if payload.get("outcome") == "error":
            raise ValueError(f"cache payload for {key} has outcome error; failed runs are not cached")

        payload_text = json.dumps(payload, sort_keys=True, allow_nan=False)
        self.connection.execute(
            "INSERT OR REPLACE INTO results (key, payload, check_hash) VALUES (?, ?, ?)",
            (key, payload_text, check_hash(key, payload_text)))

    def __len__(self):
        return self.connection.execute("SELECT COUNT(*) FROM results").fetchone()[0]

    def close(self):
        self.connection.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
