"""Measurement, trim and estimate code for the porspread clock modulator."""
