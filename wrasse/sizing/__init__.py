"""Sizing of the buffer"""
