# ============================================================================
# environment.py  Bench condition read from the sign-off environment
# ============================================================================

from pathlib import Path

import numpy as np


class BenchError(RuntimeError):
    pass


def variable(environ, name) -> str:
    value = environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def number(environ, name) -> float:
    text = variable(environ, name)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a finite number: {text!r}")
    return value


def positive(environ, name) -> float:
    value = number(environ, name)
    if value <= 0:
        raise BenchError(f"{name} is not a positive number: {environ[name].strip()!r}")
    return value


def file(environ, name) -> Path:
    path = Path(variable(environ, name))
    if not path.is_file():
        raise BenchError(f"{name} names no file: {path}")
    return path.resolve()
