"""Design studies of the buffer"""
