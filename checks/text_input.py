from pathlib import Path


class InputError(Exception):
    pass


def read_text(path, what):
    """the text of a UTF-8 file; a file that cannot be read or decoded is an InputError on one
    line, naming the file and the line of the first bad byte"""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise InputError(f"{path}: cannot read {what} ({error.strerror or error})") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        column = error.start - (data.rfind(b"\n", 0, error.start) + 1) + 1
        raise InputError(f"{path} line {line}: {what} is not UTF-8 text "
                         f"(byte {data[error.start]:#04x} at column {column})") from None
