"""Proofs of the buffer"""
