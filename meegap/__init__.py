"""Measurement code of the meegap bandgap reference."""
