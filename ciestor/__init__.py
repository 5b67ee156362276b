"""Ciestor measurement code."""
