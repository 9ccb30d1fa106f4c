"""Benches for the arbiter PUF cells."""
