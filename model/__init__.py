"""Sampled z-domain model of the parade-tap loop"""
