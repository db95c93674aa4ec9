"""laygo2 layout primitives for SkyWater 130."""
