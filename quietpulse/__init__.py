"""Measurements, production trim and bench scripts for the quietpulse pulse generator."""
