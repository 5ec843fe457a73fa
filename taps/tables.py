import pathlib

from .design import CODE_LIMIT, TAP_COUNT

TABLE_FOLDER = pathlib.Path(__file__).resolve().parent


class TableError(ValueError):
    pass


def table_path(setting):
    return TABLE_FOLDER / f"{setting}.txt"


def load_codes(source):
    """Signed codes of one table, by setting name or path, in tap order."""
    path = pathlib.Path(source)
    if path.suffix != ".txt" and not path.exists():
        path = table_path(str(source))
    if not path.is_file():
        raise FileNotFoundError(f"tap table {path} does not exist")

    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            tap, code = (int(field) for field in fields)
        except ValueError:
            raise TableError(f"{path}:{number}: expected 'tap code', found '{text}'") from None
        if tap != len(codes):
            raise TableError(f"{path}:{number}: tap {tap} out of order, expected tap {len(codes)}")
        if abs(code) > CODE_LIMIT:
            raise TableError(f"{path}:{number}: code {code} of tap {tap} is beyond +-{CODE_LIMIT}")
        codes.append(code)

    if len(codes) != TAP_COUNT:
        raise TableError(f"{path}: {len(codes)} taps found, a table holds exactly {TAP_COUNT}")
    return codes


def encode(code):
    """Tap word: bit 6 is the sign (1 = negative), bits 5..0 the magnitude."""
    if abs(code) > CODE_LIMIT:
        raise TableError(f"code {code} is beyond +-{CODE_LIMIT}")
    return (0x40 if code < 0 else 0) | abs(code)


def write_words(codes):
    """(address, data) pairs for the sequencer write port, address = tap index."""
    if len(codes) != TAP_COUNT:
        raise TableError(f"{len(codes)} codes given, a table holds exactly {TAP_COUNT}")
    return [(tap, encode(code)) for tap, code in enumerate(codes)]


if __name__ == "__main__":
    import sys

    # write-port data words in hex, one a line, for the logic workload
    for _, data in write_words(load_codes(sys.argv[1])):
        print(f"{data:02x}")
