"""Layout scripts of the drawn cells."""
