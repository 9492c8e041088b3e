"""Measurements and the read-path model of the yarrow-retain macro."""
