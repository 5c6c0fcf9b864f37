"""Bottom of the chain"""

VALUE = 3
