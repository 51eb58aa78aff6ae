"""Kedrin delay-locked loop: measurements, benches and the loop model."""
