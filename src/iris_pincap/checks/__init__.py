"""Checks of the written models, independent of the code that makes them."""
