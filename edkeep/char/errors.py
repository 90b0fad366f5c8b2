class CharError(Exception):
    """A characterisation that cannot go on; the message names the file or run at fault."""
