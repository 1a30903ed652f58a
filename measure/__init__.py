"""Figures taken from the project's own ngspice runs."""
