"""Measurement and model code for the umbra-gainlaw exponential current generator."""
