"""Measured numbers of each ngspice point, keyed by everything that reached ngspice."""

import hashlib
import json
import sqlite3
from pathlib import Path


def point_key(*parts):
    text = json.dumps(parts, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


class Cache:
    def __init__(self, path):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self._connection = sqlite3.connect(self.path, timeout=600)
        self._connection.execute("pragma journal_mode=wal")
        self._connection.execute("create table if not exists point (key text primary key, value text not null)")
        self._connection.commit()
        self.hits = 0
        self.misses = 0

    def get(self, key):
        row = self._connection.execute("select value from point where key = ?", (key,)).fetchone()
        if row is None:
            self.misses += 1
            return None
        self.hits += 1
        return json.loads(row[0])

    def put(self, key, value):
        self._connection.execute(
            "insert or replace into point (key, value) values (?, ?)", (key, json.dumps(value))
        )
        self._connection.commit()

    def close(self):
        self._connection.close()
