"""Equivalent-baseband model of the PA: fit from transistor runs, and its bench."""
