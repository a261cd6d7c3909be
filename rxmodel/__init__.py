"""Behavioural model of the lublinkrx receive front end."""
