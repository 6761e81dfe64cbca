"""Figures of a class E power amplifier transient, read from an ngspice wrdata file."""
