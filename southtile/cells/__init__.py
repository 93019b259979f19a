"""Cells composed from primitives"""
