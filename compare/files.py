import json
from pathlib import Path


def text_of(path, error):
    try:
        return Path(path).read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except OSError as failure:
        raise error(f"{path}: cannot be read: {failure.strerror}") from None
    except UnicodeDecodeError as failure:
        raise error(f"{path}: not text: {failure}") from None


def json_of(path, error):
    try:
        return json.loads(text_of(path, error))
    except json.JSONDecodeError as failure:
        raise error(f"{path}: not JSON: {failure}") from None
