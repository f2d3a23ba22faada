"""Measurement helpers for the satref testbenches."""
