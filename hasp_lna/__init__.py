"""hasp-lna product code."""


class ReadoutError(ValueError):
    """A simulator output or netlist that a readout cannot use."""
