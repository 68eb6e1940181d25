# Crossing runs

The locked corners of the specification pair each process with one supply, one temperature and one passives corner. Slow transistors always meet high passives at 1.62 V, and fast transistors meet 1.98 V. The specification's ranges allow other crossings, such as slow transistors with low passives or fast transistors at the lowest supply, and each block's shortest bench must be run once at them before the corners count as closed. We ran these benches at the seven corners below, with the core extracted from its layout (capacitance, and the layout script's route resistance at the core's pins) and the bias, detector and inductors from their schematics.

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

The crossing corners are not locked, so they are kept out of the sign-off run that CI makes on every configuration in signoff/. They are defined in their own configuration, crossings/reuband_crossings.toml, which lists the same cells (the core with its layout) and benches as the sign-off configuration but only these corners. It includes no limits file, so signoff judges nothing in this run and the noise bench runs once in each corner at that corner's own supply. The figures are compared with the limits in this note.

| Block | Bench |
|---|---|
| reuband_core | sparam, noise |
| reuband_bias | wake, startup |
| reuband_det | testmode |
| stack | headroom (schematic) |

`make crossings` runs these two commands and copies their output to build/crossings.txt and build/crossings_headroom.txt:

```
signoff sim crossings/reuband_crossings.toml sparam noise wake startup testmode \
  --corner ss_cold_rclow,ss_hot_rclow,ff_hot_1v62_rclow,ff_hot_1v62,ff_cold_rcnom,tt_rchigh,tt_rclow \
  --samples 0 -j 4 --out build/crossings
signoff sim crossings/reuband_crossings.toml headroom --schematic \
  --corner ss_cold_rclow,ss_hot_rclow,ff_hot_1v62_rclow,ff_hot_1v62,ff_cold_rcnom,tt_rchigh,tt_rclow \
  --samples 0 -j 4 --out build/crossings_headroom
```

The headroom bench reads each device's operating point by name, which the extracted core renumbers, so it runs on the schematic. It is not part of `make check`. The tables below were written from the output of one such run of the current design. A miss is marked **MISS**.

## Core

S-parameters from the sparam bench, in dB. S11 is the worst across each 528 MHz band. K and the determinant are the extremes from 0.1 to 10 GHz over every band code and power-down.

| Corner | S21 3.432 GHz | S21 3.960 GHz | S21 4.488 GHz | S11 band 0 | S11 band 1 | S11 band 2 | K least | Determinant greatest |
|---|---|---|---|---|---|---|---|---|
| Limit | at least 10 | at least 10 | at least 10 | at most -7 | at most -7 | at most -7 | above 1 | below 1 |
| ss_cold_rclow | 14.41 | 16.77 | 18.23 | -8.17 | -8.35 | -9.29 | 8.5 | 0.924 |
| ss_hot_rclow | 12.88 | 15.56 | 17.41 | -7.94 | -8.15 | -9.10 | 8.1 | 0.926 |
| ff_hot_1v62_rclow | 13.25 | 15.82 | 17.55 | -9.24 | -9.34 | -10.13 | 7.9 | 0.925 |
| ff_hot_1v62 | 13.06 | 15.91 | 17.92 | -9.63 | -9.69 | -10.58 | 7.4 | 0.929 |
| ff_cold_rcnom | 16.70 | 18.95 | 20.26 | **-6.68 MISS** | **-6.86 MISS** | -7.50 | 7.0 | 0.927 |
| tt_rchigh | 13.57 | 16.76 | 19.10 | -8.70 | -8.81 | -9.75 | 6.7 | 0.932 |
| tt_rclow | 14.69 | 17.06 | 18.56 | -7.57 | -7.75 | -8.49 | 8.1 | 0.924 |

Noise figure from the noise bench at each corner's own supply, in dB.

| Corner | Supply | NF 3.432 GHz | NF 3.960 GHz | NF 4.488 GHz |
|---|---|---|---|---|
| Limit | | at most 5.0 | at most 5.0 | at most 5.0 |
| ss_cold_rclow | 1.62 V | 3.99 | 3.77 | 3.83 |
| ss_hot_rclow | 1.62 V | **5.15 MISS** | 4.81 | 4.83 |
| ff_hot_1v62_rclow | 1.62 V | **5.16 MISS** | 4.82 | 4.85 |
| ff_hot_1v62 | 1.62 V | **5.31 MISS** | 4.98 | **5.06 MISS** |
| ff_cold_rcnom | 1.98 V | 3.31 | 3.19 | 3.33 |
| tt_rchigh | 1.8 V | 4.63 | 4.35 | 4.48 |
| tt_rclow | 1.8 V | 4.24 | 3.99 | 4.04 |

## Bias

The wake figure is the time after power-down release until every stage's current stays within 2% of its final value, the later of the bench's two wakes. The start-up times are counted from the start of the 2 us supply ramp, so a stage that settles at the end of the ramp reads about 2000 ns. The start-up bench has no limit of its own and fails only if a stage does not reach its final current.

| Corner | Wake (ns) | Start-up M1 (ns) | Start-up M2 (ns) | Start-up M6 (ns) | Start-up M5 (ns) |
|---|---|---|---|---|---|
| Limit | at most 200 | | | | |
| ss_cold_rclow | 89 | 2002 | 1963 | 1970 | 1903 |
| ss_hot_rclow | 90 | 1937 | 1963 | 1968 | 2001 |
| ff_hot_1v62_rclow | 92 | 2001 | 1954 | 1962 | 2002 |
| ff_hot_1v62 | 115 | 2006 | 1945 | 1958 | 2006 |
| ff_cold_rcnom | 106 | 2010 | 1941 | 1961 | 2006 |
| tt_rchigh | 134 | 2012 | 1934 | 1957 | 2009 |
| tt_rclow | 87 | 2002 | 1952 | 1962 | 2001 |

Every wake is within the limit, and the constant-gm reference started at every crossing.

## Detector

Rise of the test output with a -30 dBm tone at the selected band centre over no tone, untrimmed, from the testmode bench, in mV.

| Corner | 3.432 GHz | 3.960 GHz | 4.488 GHz | Least |
|---|---|---|---|---|
| Limit | | | | at least 10 |
| ss_cold_rclow | 32.7 | 56.1 | 77.6 | 32.7 |
| ss_hot_rclow | 20.6 | 36.8 | 56.2 | 20.6 |
| ff_hot_1v62_rclow | 25.1 | 43.8 | 64.3 | 25.1 |
| ff_hot_1v62 | 29.6 | 54.7 | 85.0 | 29.6 |
| ff_cold_rcnom | 112.8 | 187.6 | 255.4 | 112.8 |
| tt_rchigh | 46.8 | 95.3 | 160.1 | 46.8 |
| tt_rclow | 42.0 | 70.5 | 98.0 | 42.0 |

Every rise is met.

## Stack headroom

VDS - Vdsat from the headroom bench on the schematic, least over the last cycles of a -25 dBm tone at each band centre and over the three bands, in mV, with each stage's DC current in mA. The budget is 100 mV on every device. It is not a row of the specification table.

| Corner | M1 | M2 | M5 | M6 | vb2 feed | Least | I(M1) | I(M2) | I(M6) | I(M5) |
|---|---|---|---|---|---|---|---|---|---|---|
| Budget | 100 | 100 | 100 | 100 | 100 | 100 | | | | |
| ss_cold_rclow | 101 | 1077 | 1298 | 178 | 192 | 101 | 0.90 | 5.35 | 4.45 | 4.61 |
| ss_hot_rclow | **85 MISS** | 911 | 1256 | 159 | **18 MISS** | **18 MISS** | 1.37 | 8.07 | 6.70 | 4.45 |
| ff_hot_1v62_rclow | 131 | 960 | 1283 | 200 | 158 | 131 | 1.15 | 6.71 | 5.56 | 4.13 |
| ff_hot_1v62 | 148 | 977 | 1280 | 222 | 198 | 148 | 0.92 | 5.38 | 4.45 | 4.14 |
| ff_cold_rcnom | 200 | 1389 | 1633 | 296 | 611 | 200 | 0.73 | 4.25 | 3.52 | 5.29 |
| tt_rchigh | 160 | 1189 | 1444 | 250 | 362 | 160 | 0.76 | 4.42 | 3.66 | 4.90 |
| tt_rclow | 136 | 1161 | 1455 | 214 | 307 | 136 | 1.14 | 6.70 | 5.56 | 4.88 |

## Misses

- S11 at ff_cold_rcnom (fast, -20 C, 1.98 V, nominal passives): -6.68 dB in band 0 and -6.86 dB in band 1. The locked ff_cold corner has high passives, whose higher RG lowers the input conductance. With nominal passives the conductance is higher, and the same trade against NF as at the locked corners applies (Design notes, NF of the extracted core).
- NF at 85 C and 1.62 V: 5.31 dB at ff_hot_1v62, 5.16 dB at ff_hot_1v62_rclow and 5.15 dB at ss_hot_rclow, all at 3.432 GHz. These are the same cases as the locked NF rows that stand in signoff/pending.
- Headroom at ss_hot_rclow (schematic): 18 mV on the vb2 feed and 85 mV on M1. With low passives the constant-gm reference raises every stack current (M1 1.37 mA and M2 8.07 mA, against 0.90 and 5.30 mA at tt), and 1.62 V at 85 C leaves too little for both.

These cases stand in signoff/pending under the crossings item with their figures. Which of them should become rows is for the steering side to decide.
