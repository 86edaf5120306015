"""Measurements that the verapulse testbenches hand to Python."""
