# Input files and run folders

import os


class InputError(ValueError):
    """An input that is missing, cut short or garbled."""

    def __init__(self, path, message, line=None):
        where = f"{path}:{line}" if line is not None else f"{path}"
        super().__init__(f"{where}: {message}")
        self.path = str(path)
        self.line = line


def run_folder(argv):
    """The folder named first on the command line, else the bench's run folder."""
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise InputError("command line", "no directory given and SIGNOFF_DIR is not set")
    return directory
