import pathlib


def complete_text(path):
    """Text of a simulator output file that must end with a whole line.

    A file cut inside its last row can still parse, so a missing final newline is an error.
    """
    path = pathlib.Path(path)
    text = path.read_text()
    if not text.endswith("\n"):
        raise ValueError(f"{path}: file does not end with a complete line")
    return text
