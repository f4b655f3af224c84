"""Bench post scripts and benches"""
