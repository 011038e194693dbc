# Mismatch samples of the dc bench that the design review's Monte Carlo (M7) found void or on a state that cannot
# be real, when the benches still took their operating point from node sets on a few nets. Each is run as signoff
# builds a sample: the corner's section with mismatch, MC_MM_SWITCH=1 and .option seed, at the corner's
# temperature and VIN. A sample that misses stays here with its reason under [misses].

[[sample]]
corner = "sf_cold"
seeds = [7105, 7109, 7122, 7127, 7132, 7133]

[[sample]]
corner = "fs_cold"
seeds = [7105, 7111, 7113, 7116, 7124, 7126, 7132, 7133]

[misses]
