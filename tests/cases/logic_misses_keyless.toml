# a list of misses whose key is missing
