"""Visal: SKY130 layout primitives on klayout.db"""
