"""Dasher-strobe benches and measurements."""
