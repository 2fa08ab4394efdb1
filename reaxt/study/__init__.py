"""Schematic study of the REAXT adders"""
