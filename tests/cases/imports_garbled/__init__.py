"""A package with a module that does not parse"""
