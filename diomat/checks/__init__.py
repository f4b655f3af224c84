"""Checks of built layouts"""
