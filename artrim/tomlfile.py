"""TOML files."""

import tomllib


def read(path, error, what="file"):
    """A TOML file as a dict; each way that reading it can fail raises error, naming the path."""
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML: {problem}") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not valid TOML: not UTF-8 text") from None
    except OSError as problem:
        raise error(f"{path}: cannot read: {problem.strerror}") from None
