class MeasurementError(ValueError):
    """A measurement could not be computed from its input."""
