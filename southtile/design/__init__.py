"""Filter design code"""
