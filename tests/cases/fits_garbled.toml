# Test fit table, garbled on purpose: a broken line where a list should be
[typical]
band_codes = [0, 1, 2
band_hz = 1.0e9
