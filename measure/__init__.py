"""Filter measurements"""
