"""Bilowa behavioural model: block fits, chain runs and sweeps."""
