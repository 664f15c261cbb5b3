class BadArgument(ValueError):
    """An argument outside its allowed values; the message names both."""

    def __init__(self, argument, text):
        super().__init__(f"{argument}: {text}")
        self.argument = argument


class NotWritten(RuntimeError):
    """A primitive that holds nothing to write, such as an empty or deleted top cell."""
