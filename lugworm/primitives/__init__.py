"""Matched primitives placed from the templates."""
