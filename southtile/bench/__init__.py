"""Bench helpers"""
