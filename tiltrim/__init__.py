"""Measurement, simulation and trim code of the tiltrim sleep clock."""
