"""Measurement and production-trim code for the HOMAGC macro."""
