"""Kiesa's own layout checks"""
