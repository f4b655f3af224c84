"""Schematics and testbenches"""
