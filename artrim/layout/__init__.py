"""Layouts drawn with klayout.db."""
