* a library for tests/test_tables.py whose section tt includes a file that is not there
.lib tt
.param MC_MM_SWITCH=0
.include continuous/nokit.spice
.endl tt
