"""Measurement code for the wolquad benches."""
