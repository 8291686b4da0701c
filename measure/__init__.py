"""Figure extraction from ngspice output for the sign-off benches."""


class MeasureError(Exception):
    """A figure that cannot be taken from the data given."""
