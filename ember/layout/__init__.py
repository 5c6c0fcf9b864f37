"""Layout primitives, device rows, channel router and placement search"""
