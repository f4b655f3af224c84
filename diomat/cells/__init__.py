"""Built cells"""
