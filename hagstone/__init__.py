"""Sizing tool for the hagstone Gilbert synapse."""
