"""Behavioural models"""
