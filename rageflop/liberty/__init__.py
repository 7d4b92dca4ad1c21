"""Liberty of the written corners: header, cell writer, merge and reading back."""
