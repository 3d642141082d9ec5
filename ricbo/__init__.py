"""Measurement code shared by the ricbo benches and the screening model."""
