class ModelError(RuntimeError):
    """A parameter, a simulation or a figure that the model cannot use."""
