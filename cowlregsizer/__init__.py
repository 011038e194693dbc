class InputError(Exception):
    """Bad or missing input, reported as one line naming the file and field."""
