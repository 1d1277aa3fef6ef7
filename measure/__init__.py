"""COEVA testbench measurements"""
