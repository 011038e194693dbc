* a library for tests/test_tables.py whose section tt holds a statement that is neither .param nor .include
.lib tt
.param MC_MM_SWITCH=0
.option scale=1e-6
.endl tt
