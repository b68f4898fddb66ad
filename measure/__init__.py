"""Measurement code for the sample-and-hold benches."""
