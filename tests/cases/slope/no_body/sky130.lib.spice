* a library folder for tests/test_slope.py; only its name is read
