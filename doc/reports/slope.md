# The dc rows with res_xhigh_po's temperature slope

Written by `cowlregsizer slope --report doc/reports/slope.md` with ngspice 45, on the schematic netlists, from the sizing in build/prereg/sizing.json. The dc bench runs as signoff runs it, at VIN 2.2 and 3.6 V, at the 25 corners of signoff/prereg.limits.toml and signoff/prereg.crossings.toml, on the combined library with res_xhigh_po's body given the older library's slope (tc1 -0.00147 /K, tc2 2.7e-06 /K^2 about 27 C). Each run's regulation files are held to the reading's windows.

| Row | Bar | Worst | Where | Margin | Met |
|---|---|---|---|---|---|
| vout_low | at least 1.14 | 1.1959 | tt_cold_low, VIN 3.6 V | 0.05587 | yes |
| vout_high | at most 1.26 | 1.2208 | sf_hot_low, VIN 3.6 V | 0.03924 | yes |
| line_regulation | at most 10 | 0.7732 | sf_hot_low, VIN 2.2 V | 9.227 | yes |
| load_regulation | at most 15 | 0.53 | sf_hot_high, VIN 2.2 V | 14.47 | yes |
| quiescent_current | at most 30 | 28.642 | ff_hot_low, VIN 3.6 V | 1.358 | yes |

| Corner | VIN (V) | VOUT least (V) | VOUT greatest (V) | load reg (mV) | line reg (mV/V) | iq (uA) | code |
|---|---|---|---|---|---|---|---|
| tt | 2.2 | 1.2018 | 1.2022 | 0.37 | 0.556 | 16.45 | 20 |
| tt | 3.6 | 1.2027 | 1.2029 | 0.27 | 0.556 | 19.71 | 20 |
| ss_cold | 2.2 | 1.2016 | 1.2019 | 0.3 | 0.509 | 14.21 | 15 |
| ss_cold | 3.6 | 1.2023 | 1.2026 | 0.22 | 0.509 | 17.91 | 15 |
| ss_hot | 2.2 | 1.2146 | 1.2150 | 0.41 | 0.711 | 23.05 | 15 |
| ss_hot | 3.6 | 1.2156 | 1.2159 | 0.32 | 0.711 | 27.42 | 15 |
| ff_cold | 2.2 | 1.2023 | 1.2026 | 0.31 | 0.452 | 11.39 | 24 |
| ff_cold | 3.6 | 1.2030 | 1.2032 | 0.22 | 0.452 | 14.35 | 24 |
| ff_hot | 2.2 | 1.2143 | 1.2148 | 0.47 | 0.634 | 18.36 | 24 |
| ff_hot | 3.6 | 1.2153 | 1.2156 | 0.34 | 0.634 | 21.37 | 24 |
| sf_cold | 2.2 | 1.2034 | 1.2037 | 0.33 | 0.505 | 12.53 | 26 |
| sf_cold | 3.6 | 1.2042 | 1.2044 | 0.22 | 0.505 | 15.77 | 26 |
| sf_hot | 2.2 | 1.2159 | 1.2164 | 0.5 | 0.736 | 20.27 | 26 |
| sf_hot | 3.6 | 1.2170 | 1.2173 | 0.36 | 0.736 | 23.74 | 26 |
| fs_cold | 2.2 | 1.2046 | 1.2049 | 0.31 | 0.457 | 12.66 | 13 |
| fs_cold | 3.6 | 1.2053 | 1.2055 | 0.21 | 0.457 | 15.84 | 13 |
| fs_hot | 2.2 | 1.2193 | 1.2197 | 0.41 | 0.609 | 20.59 | 13 |
| fs_hot | 3.6 | 1.2202 | 1.2205 | 0.3 | 0.609 | 24.02 | 13 |
| ss_cold_high | 2.2 | 1.1972 | 1.1975 | 0.31 | 0.489 | 10.47 | 17 |
| ss_cold_high | 3.6 | 1.1979 | 1.1982 | 0.23 | 0.489 | 13.42 | 17 |
| ss_hot_high | 2.2 | 1.2067 | 1.2071 | 0.43 | 0.648 | 17.15 | 17 |
| ss_hot_high | 3.6 | 1.2077 | 1.2080 | 0.34 | 0.648 | 20.4 | 17 |
| ff_cold_low | 2.2 | 1.2019 | 1.2022 | 0.3 | 0.467 | 15.41 | 22 |
| ff_cold_low | 3.6 | 1.2026 | 1.2028 | 0.2 | 0.467 | 19.11 | 22 |
| ff_hot_low | 2.2 | 1.2175 | 1.2180 | 0.44 | 0.695 | 24.6 | 22 |
| ff_hot_low | 3.6 | 1.2186 | 1.2189 | 0.32 | 0.695 | 28.64 | 22 |
| tt_cold_low | 2.2 | 1.2061 | 1.2064 | 0.3 | 0.478 | 14.85 | 19 |
| tt_cold_low | 3.6 | 1.1959 | 1.1961 | 0.21 | 0.472 | 18.44 | 18 |
| tt_cold_high | 2.2 | 1.2034 | 1.2037 | 0.31 | 0.459 | 10.96 | 21 |
| tt_cold_high | 3.6 | 1.2041 | 1.2043 | 0.22 | 0.459 | 13.85 | 21 |
| tt_hot_low | 2.2 | 1.2200 | 1.2204 | 0.43 | 0.692 | 23.84 | 19 |
| tt_hot_low | 3.6 | 1.2106 | 1.2109 | 0.31 | 0.678 | 27.79 | 18 |
| tt_hot_high | 2.2 | 1.2127 | 1.2132 | 0.45 | 0.624 | 17.75 | 21 |
| tt_hot_high | 3.6 | 1.2137 | 1.2140 | 0.33 | 0.624 | 20.75 | 21 |
| sf_cold_low | 2.2 | 1.2040 | 1.2043 | 0.31 | 0.525 | 14.74 | 25 |
| sf_cold_low | 3.6 | 1.2048 | 1.2050 | 0.22 | 0.525 | 18.42 | 25 |
| sf_cold_high | 2.2 | 1.2049 | 1.2052 | 0.34 | 0.502 | 10.9 | 27 |
| sf_cold_high | 3.6 | 1.2057 | 1.2059 | 0.23 | 0.502 | 13.81 | 27 |
| sf_hot_low | 2.2 | 1.2192 | 1.2197 | 0.48 | 0.773 | 23.74 | 25 |
| sf_hot_low | 3.6 | 1.2204 | 1.2208 | 0.35 | 0.773 | 27.82 | 25 |
| sf_hot_high | 2.2 | 1.2144 | 1.2149 | 0.53 | 0.713 | 17.7 | 27 |
| sf_hot_high | 3.6 | 1.2155 | 1.2159 | 0.38 | 0.713 | 20.72 | 27 |
| fs_cold_low | 2.2 | 1.1995 | 1.1999 | 0.31 | 0.474 | 14.86 | 11 |
| fs_cold_low | 3.6 | 1.2003 | 1.2005 | 0.22 | 0.474 | 18.48 | 11 |
| fs_cold_high | 2.2 | 1.2027 | 1.2030 | 0.31 | 0.449 | 11 | 14 |
| fs_cold_high | 3.6 | 1.2034 | 1.2036 | 0.22 | 0.449 | 13.87 | 14 |
| fs_hot_low | 2.2 | 1.2158 | 1.2163 | 0.41 | 0.638 | 24.05 | 11 |
| fs_hot_low | 3.6 | 1.2168 | 1.2171 | 0.3 | 0.638 | 28.07 | 11 |
| fs_hot_high | 2.2 | 1.2159 | 1.2163 | 0.42 | 0.579 | 17.98 | 14 |
| fs_hot_high | 3.6 | 1.2168 | 1.2171 | 0.31 | 0.579 | 20.97 | 14 |
