"""Sizing of the oscillator timing core."""
