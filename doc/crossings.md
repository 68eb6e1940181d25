# Crossing runs

The locked corners of the specification pair each process with one supply, one temperature and one passives corner. Slow transistors always meet high passives at 1.62 V, and fast transistors meet 1.98 V. The specification's ranges allow other crossings, such as slow transistors with low passives or fast transistors at the lowest supply, and each block's shortest bench must be run once at them before the corners count as closed. We ran these benches on the schematic (transistors with junction areas and estimated wire loads, no layout) at the seven corners below.

| Corner | Process | Temperature | Supply | Passives (res and cap) |
|---|---|---|---|---|
| ss_cold_rclow | ss | -20 C | 1.62 V | low |
| ss_hot_rclow | ss | 85 C | 1.62 V | low |
| ff_hot_1v62_rclow | ff | 85 C | 1.62 V | low |
| ff_hot_1v62 | ff | 85 C | 1.62 V | nominal |
| ff_cold_rcnom | ff | -20 C | 1.98 V | nominal |
| tt_rchigh | tt | 27 C | 1.8 V | high |
| tt_rclow | tt | 27 C | 1.8 V | low |

## The run

The crossing corners are not locked, so they are kept out of the sign-off run that CI makes on every configuration in signoff/. They are defined in their own configuration, crossings/reuband_crossings.toml, which lists the same cells and benches as the sign-off configuration but only these corners. It includes no limits file, so signoff judges nothing in this run and the noise bench runs once in each corner at that corner's own supply. The figures are compared with the limits in this note.

| Block | Bench |
|---|---|
| reuband_core | sparam, noise |
| reuband_bias | wake, startup |
| reuband_det | testmode |
| stack | headroom |

`make crossings` runs the following command and copies its output to build/crossings.txt:

```
signoff sim crossings/reuband_crossings.toml sparam noise wake startup testmode headroom \
  --corner ss_cold_rclow,ss_hot_rclow,ff_hot_1v62_rclow,ff_hot_1v62,ff_cold_rcnom,tt_rchigh,tt_rclow \
  --samples 0 -j 3 --out build/crossings
```

It is not part of `make check`. On 8 shared cores it took 8 min 47 s of wall time and 21 CPU minutes, most of it in the test-mode bench. Every figure in the tables below comes from this one run, on the schematic. A miss is marked **MISS**. The figures quoted for the locked corners come from the Results section of the readme, from `signoff run signoff/reuband.toml`.

## Core

S-parameters from the sparam bench, in dB. S11 is the worst across each 528 MHz band. K and the determinant are the extremes from 0.1 to 10 GHz over every band code and power-down.

| Corner | S21 3.432 GHz | S21 3.960 GHz | S21 4.488 GHz | S11 band 0 | S11 band 1 | S11 band 2 | K least | Determinant greatest |
|---|---|---|---|---|---|---|---|---|
| Limit | at least 10 | at least 10 | at least 10 | at most -7 | at most -7 | at most -7 | above 1 | below 1 |
| ss_cold_rclow | 17.50 | 19.45 | 20.27 | -8.64 | -8.84 | -9.24 | 20.9 | 0.887 |
| ss_hot_rclow | 16.26 | 18.55 | 19.73 | -8.07 | -8.29 | -8.68 | 23.1 | 0.890 |
| ff_hot_1v62_rclow | 16.10 | 18.31 | 19.39 | -9.84 | -9.95 | -10.20 | 28.4 | 0.891 |
| ff_hot_1v62 | 16.52 | 18.53 | 19.70 | -10.67 | -10.58 | -10.84 | 32.8 | 0.896 |
| ff_cold_rcnom | 19.60 | 21.02 | 21.69 | -7.85 | -7.89 | -8.21 | 16.3 | 0.892 |
| tt_rchigh | 17.57 | 19.54 | 20.99 | -9.95 | -9.72 | -10.11 | 23.3 | 0.898 |
| tt_rclow | 17.55 | 19.56 | 20.45 | -8.08 | -8.27 | -8.59 | 19.5 | 0.889 |

Noise figure from the noise bench at each corner's own supply, in dB.

| Corner | Supply | NF 3.432 GHz | NF 3.960 GHz | NF 4.488 GHz |
|---|---|---|---|---|
| Limit | | at most 5.0 | at most 5.0 | at most 5.0 |
| ss_cold_rclow | 1.62 V | 3.56 | 3.41 | 3.52 |
| ss_hot_rclow | 1.62 V | 4.55 | 4.34 | 4.44 |
| ff_hot_1v62_rclow | 1.62 V | 4.63 | 4.42 | 4.52 |
| ff_hot_1v62 | 1.62 V | 4.72 | 4.55 | 4.70 |
| ff_cold_rcnom | 1.98 V | 3.03 | 2.96 | 3.12 |
| tt_rchigh | 1.8 V | 4.08 | 3.96 | 4.13 |
| tt_rclow | 1.8 V | 3.82 | 3.66 | 3.76 |

Every core figure is met. The least S21 is 16.10 dB (ff_hot_1v62_rclow, 3.432 GHz), the worst S11 is -7.85 dB (ff_cold_rcnom, band 0) and the highest NF is 4.72 dB (ff_hot_1v62, 3.432 GHz).

S22 is printed but is not a row. At 4.488 GHz it reaches -5.23 dB at ff_hot_1v62, -5.65 dB at tt_rchigh and -5.67 dB at ff_hot_1v62_rclow, which is worse than the -6.0 dB of the worst locked corner (ss_hot).

## Bias

The wake figure is the time after power-down release until every stage's current stays within 2% of its final value, the later of the bench's two wakes. The first wake sets it in every corner, and M5 is the slowest stage in every corner. The start-up times are counted from the start of the 2 us supply ramp, so a stage that settles at the end of the ramp reads about 2000 ns. The start-up bench has no limit of its own and fails only if a stage does not reach its final current.

| Corner | Wake (ns) | Start-up M1 (ns) | Start-up M2 (ns) | Start-up M6 (ns) | Start-up M5 (ns) |
|---|---|---|---|---|---|
| Limit | at most 200 | | | | |
| ss_cold_rclow | 106 | 2004 | 1954 | 1964 | 2006 |
| ss_hot_rclow | 98 | 2002 | 1950 | 1957 | 2010 |
| ff_hot_1v62_rclow | 109 | 2003 | 1944 | 1954 | 2010 |
| ff_hot_1v62 | 139 | 2008 | 1935 | 1951 | 2016 |
| ff_cold_rcnom | 129 | 2011 | 1937 | 1959 | 2016 |
| tt_rchigh | 163 | 2014 | 1926 | 1952 | 2022 |
| tt_rclow | 104 | 2004 | 1944 | 1956 | 2008 |

Every wake is within the limit. The slowest is 163 ns at tt_rchigh, which is longer than the 144 ns of the worst locked corner (ss_cold). The constant-gm reference started at every crossing, and every stage had settled by 2022 ns, within about 22 ns of the end of the ramp.

## Detector

Rise of the test output with a -30 dBm tone at the selected band centre over no tone, untrimmed, from the testmode bench, in mV.

| Corner | 3.432 GHz | 3.960 GHz | 4.488 GHz | Least |
|---|---|---|---|---|
| Limit | | | | at least 10 |
| ss_cold_rclow | 66.6 | 104.7 | 126.7 | 66.6 |
| ss_hot_rclow | 43.2 | 73.2 | 96.3 | 43.2 |
| ff_hot_1v62_rclow | 46.4 | 76.3 | 97.1 | 46.4 |
| ff_hot_1v62 | 62.1 | 97.4 | 127.3 | 62.1 |
| ff_cold_rcnom | 218.9 | 306.6 | 359.1 | 218.9 |
| tt_rchigh | 113.0 | 177.6 | 247.9 | 113.0 |
| tt_rclow | 78.6 | 124.2 | 151.8 | 78.6 |

Every rise is met. The least is 43.2 mV at ss_hot_rclow, below the 63 mV of the worst locked corner (ss_hot).

## Stack headroom

VDS - Vdsat from the headroom bench, least over the last cycles of a -25 dBm tone at each band centre and over the three bands, in mV, with each stage's DC current in mA. The budget is 100 mV on every device. It is not a row of the specification table, so no sign-off run judges it.

| Corner | M1 | M2 | M5 | M6 | vb2 feed | Least | I(M1) | I(M2) | I(M6) | I(M5) |
|---|---|---|---|---|---|---|---|---|---|---|
| Budget | 100 | 100 | 100 | 100 | 100 | 100 | | | | |
| ss_cold_rclow | 144 | 1008 | 1210 | 286 | 141 | 141 | 0.69 | 4.24 | 3.55 | 4.69 |
| ss_hot_rclow | 159 | 819 | 1159 | 311 | **-43 MISS** | **-43 MISS** | 1.04 | 6.39 | 5.35 | 4.56 |
| ff_hot_1v62_rclow | 212 | 855 | 1194 | 351 | **71 MISS** | **71 MISS** | 0.89 | 5.41 | 4.52 | 4.14 |
| ff_hot_1v62 | 199 | 894 | 1192 | 342 | 136 | 136 | 0.73 | 4.41 | 3.68 | 4.14 |
| ff_cold_rcnom | 205 | 1355 | 1547 | 359 | 598 | 205 | 0.55 | 3.30 | 2.75 | 5.25 |
| tt_rchigh | 181 | 1138 | 1356 | 336 | 349 | 181 | 0.59 | 3.57 | 2.98 | 4.91 |
| tt_rclow | 215 | 1059 | 1359 | 364 | 226 | 215 | 0.86 | 5.29 | 4.42 | 4.91 |

## Misses

Both misses are on the pfet that feeds the midpoint replica (the vb2 feed), at 85 C and 1.62 V with low passives:

- ss_hot_rclow: -43 mV against the 100 mV budget. The feed has 165 mV of VDS against a Vdsat of 207 mV, so it sits in triode.
- ff_hot_1v62_rclow: 71 mV against the 100 mV budget (260 mV of VDS, Vdsat 189 mV).

With low passives the constant-gm reference sets higher stage currents. At ss_hot_rclow M1 draws 1.04 mA and M2 6.39 mA, against 0.59 mA and 3.57 mA at tt_rchigh. The same feed already had only 86 mV at the locked ss_hot corner (Design notes, Open against the plan's budgets). The same corners leave M1 with 159 mV and 212 mV, so only the feed misses. No circuit was changed for this note.
