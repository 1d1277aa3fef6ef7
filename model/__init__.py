"""COEVA behavioural model, its fit and its bench"""
