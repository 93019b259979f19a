"""Typed layout primitives for SKY130"""

__version__ = "0.1.0"
