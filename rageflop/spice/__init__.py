"""Cell netlists with gate sources, deck templates and ngspice runs."""
