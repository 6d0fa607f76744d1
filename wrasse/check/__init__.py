"""Own checks on drawn layouts"""
