"""Measurements and the error model of the damask-ramp converter."""
