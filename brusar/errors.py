class BrusarError(Exception):
    """An error that the command line prints without a traceback."""
