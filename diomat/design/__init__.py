"""Design numbers"""
