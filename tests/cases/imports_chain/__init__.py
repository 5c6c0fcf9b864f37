"""Three modules in a chain, the last one below the other two"""
