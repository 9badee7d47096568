"""Coclite receiver front end: stimulus, measurements and production trim."""
