"""Bench support for parade-tap."""
