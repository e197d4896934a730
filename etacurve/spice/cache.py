"""Measured numbers of each ngspice point, keyed by everything that reached ngspice."""

import hashlib
import json
import sqlite3
from pathlib import Path


class CacheError(RuntimeError):
    pass


def point_key(*parts):
    text = json.dumps(parts, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


class Cache:
    """An SQLite file of measured values. A read-only cache is another run's, which this run reads and
    never writes; it must exist."""

    def __init__(self, path, read_only=False):
        self.path = Path(path)
        self.read_only = read_only
        self.hits = 0
        self.misses = 0
        try:
            if read_only:
                if not self.path.is_file():
                    raise CacheError(f"no cache at {self.path}")
                self._connection = sqlite3.connect(f"file:{self.path.resolve()}?mode=ro", uri=True, timeout=600)
                self._connection.execute("select count(*) from point").fetchone()
                return
            self.path.parent.mkdir(parents=True, exist_ok=True)
            self._connection = sqlite3.connect(self.path, timeout=600)
            self._connection.execute("pragma journal_mode=wal")
            self._connection.execute("create table if not exists point (key text primary key, value text not null)")
            self._connection.commit()
        except sqlite3.OperationalError as error:
            raise CacheError(f"{self.path} cannot be opened as a cache: {error}") from None
        except sqlite3.DatabaseError as error:
            raise CacheError(f"{self.path} is not a cache etacurve wrote: {error}") from None

    def get(self, key):
        try:
            row = self._connection.execute("select value from point where key = ?", (key,)).fetchone()
            value = None if row is None else json.loads(row[0])
        except (sqlite3.DatabaseError, ValueError) as error:
            raise CacheError(f"{self.path} is not a cache etacurve wrote: {error}") from None
        if value is None:
            self.misses += 1
            return None
        self.hits += 1
        return value

    def put(self, key, value):
        if self.read_only:
            raise CacheError(f"{self.path} is another run's cache and is only read")
        self._connection.execute(
            "insert or replace into point (key, value) values (?, ?)", (key, json.dumps(value))
        )
        self._connection.commit()

    def close(self):
        self._connection.close()


class Layered:
    """Looks a point up in a read-only cache first, then in this run's own, and stores in its own."""

    def __init__(self, reference, own):
        self.reference = reference
        self.own = own

    @property
    def hits(self):
        return self.reference.hits + self.own.hits

    @property
    def misses(self):
        return self.own.misses

    def get(self, key):
        value = self.reference.get(key)
        return value if value is not None else self.own.get(key)

    def put(self, key, value):
        self.own.put(key, value)

    def close(self):
        self.reference.close()
        self.own.close()


class Uncached:
    """For runs that must be simulated every time: nothing is found and nothing is kept."""

    hits = 0
    misses = 0

    def get(self, key):
        self.misses += 1
        return None

    def put(self, key, value):
        pass

    def close(self):
        pass
