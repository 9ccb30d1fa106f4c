"""Layout synthesis of SKY130 standard cells for 2.72 um rows."""

__version__ = "0.1.0"


class TisymError(Exception):
    """An error that the command line reports as one message and a non-zero exit."""
