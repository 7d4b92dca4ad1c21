"""Own checks of the written libraries and of the benches."""
