"""Behavioural and linear models of the wolquad loop."""
