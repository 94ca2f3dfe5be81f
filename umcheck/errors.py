"""One exception type for bad input: printed as one line `file:line: what`."""


class InputError(Exception):
    def __init__(self, path, line, what):
        self.path, self.line, self.what = str(path), line, what
        loc = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{loc}: {what}")

    def __reduce__(self):
        # rebuilt from its fields (a pool worker's error reaches the parent whole)
        return (InputError, (self.path, self.line, self.what))
