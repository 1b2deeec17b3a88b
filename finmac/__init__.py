"""FINMAC measurement, trim search and model code."""
