"""Measurements on simulation results"""
