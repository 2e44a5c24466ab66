"""Measurement code and behavioural model of the Odiris receiver front end."""
