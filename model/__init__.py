"""Sampled z-domain model of the loop."""
