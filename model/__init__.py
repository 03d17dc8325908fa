"""Python model of the CDS column."""
