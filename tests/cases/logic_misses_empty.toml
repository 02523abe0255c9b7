# a list of misses with no entries

miss = []
