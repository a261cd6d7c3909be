"""Behavioural model and measurement code of the lublinkrx receive front end."""
