# Input errors


class BadInput(ValueError):
    """A refused argument; the message names it."""

    def __init__(self, argument, message):
        super().__init__(f"{argument}: {message}")
        self.argument = argument
