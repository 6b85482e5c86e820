class UdtwinError(Exception):
    """An input, tool or run that a command cannot use: the message says which and why."""
