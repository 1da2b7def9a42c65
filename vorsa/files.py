# ----------------------------------------------------------------------
# files.py              Outputs written together or not at all
# ----------------------------------------------------------------------
import math
import os
import tempfile
import tomllib
from pathlib import Path

from .errors import VorsaError

UMASK = os.umask(0)
os.umask(UMASK)

KINDS = {str: "a string", int: "an integer", float: "a finite number"}


def reason(error):
    return error.strerror or str(error)


def read_text(path, hint=""):
    """Text of a file, or one line naming it; hint follows 'not found'."""
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise VorsaError(f"{path} not found{hint}") from None
    except OSError as error:
        raise VorsaError(f"{path}: cannot read ({reason(error)})") from None
    except UnicodeDecodeError:
        raise VorsaError(f"{path}: not UTF-8 text") from None


def read_toml(path, hint=""):
    """Tables of a TOML file, or one line naming it."""
    try:
        return tomllib.loads(read_text(path, hint))
    except tomllib.TOMLDecodeError as error:
        raise VorsaError(f"{path}: not valid TOML ({error})") from None


def table_value(table, key, kind, where, default=None):
    """table[key] as str, int or float, or one line naming where the table is.

    A float may be written as an integer. A key without a default must be there."""
    if not isinstance(table, dict):
        raise VorsaError(f"{where} must be a table, not {table!r}")
    if key not in table:
        if default is None:
            raise VorsaError(f"{where} has no {key}")
        return default
    value = table[key]
    if kind is float:
        good = isinstance(value, (int, float)) and math.isfinite(value)
    else:
        good = isinstance(value, kind)
    if isinstance(value, bool) or not good:
        raise VorsaError(f"{where}: {key} must be {KINDS[kind]}, not {value!r}")
    return float(value) if kind is float else value


def make_folder(path):
    """Make a folder and its parents, or fail in one line naming it."""
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise VorsaError(f"{path}: not a folder")
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise VorsaError(f"{path}: cannot make folder ({reason(error)})") from None
    return path


class Outputs:
    """The files of one run, each written beside its target and renamed into
    place only when the whole run has succeeded."""

    def __init__(self):
        self.staged = {}

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.commit()
        else:
            self.discard()
        return False

    def path(self, target):
        """A temporary path that stands for target until the commit."""
        target = Path(target)
        if target in self.staged:
            return self.staged[target]
        make_folder(target.parent)
        if target.is_dir():
            raise VorsaError(f"{target}: is a folder")
        try:
            handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.",
                                                 suffix=target.suffix)
            os.close(handle)
            # mkstemp makes the file private; the target gets the usual mode
            os.chmod(temporary, 0o666 & ~UMASK)
        except OSError as error:
            raise VorsaError(f"{target}: cannot write ({reason(error)})") from None
        self.staged[target] = Path(temporary)
        return self.staged[target]

    def write_text(self, target, text):
        temporary = self.path(target)
        try:
            temporary.write_text(text)
        except OSError as error:
            raise VorsaError(f"{target}: cannot write ({reason(error)})") from None
        return temporary

    def read_text(self, target):
        """Text of target as this run will leave it."""
        return Path(self.staged.get(Path(target), target)).read_text()

    def commit(self):
        for target, temporary in list(self.staged.items()):
            try:
                os.replace(temporary, target)
            except OSError as error:
                self.discard()
                raise VorsaError(f"{target}: cannot write ({reason(error)})") from None
            del self.staged[target]

    def discard(self):
        for temporary in self.staged.values():
            temporary.unlink(missing_ok=True)
        self.staged.clear()
