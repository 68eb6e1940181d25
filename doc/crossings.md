# Crossing runs

The locked corners of the specification pair each process with one supply, one temperature and one passives corner. Slow transistors always meet high passives at 1.62 V, and fast transistors meet 1.98 V. The specification's ranges allow other crossings, such as slow transistors with low passives or fast transistors at the lowest supply, and each block's shortest bench must be run once at them before the corners count as closed. These benches were run at the seven corners below on the fourth release's core, extracted from its layout with resistance and capacitance, with the bias, detector and inductors from their schematics. The sparam bench was run again on this release's core at those seven and at the supply and temperature crossings (S-parameters on this release's core).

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
| stack | headroom |

`make crossings` runs this command and copies its output to build/crossings.txt:

```
signoff sim crossings/reuband_crossings.toml sparam noise wake startup testmode headroom \
  --corner ss_cold_rclow,ss_hot_rclow,ff_hot_1v62_rclow,ff_hot_1v62,ff_cold_rcnom,tt_rchigh,tt_rclow \
  --samples 0 -j 4 --out build/crossings
```

It is not part of `make check`. With the core extracted with resistance a test-mode run takes about 40 minutes a corner, so the tables below come from two runs of the final design: the sparam, noise, wake and startup tables from `make crossings JOBS=3`, whose test-mode runs were stopped before they ended, and the test-mode and headroom tables from the same command with only `testmode headroom`, run beside other runs at low priority; its headroom runs finished and its test-mode runs did not (Detector). A miss is marked **MISS**.

## Core

S-parameters from the sparam bench, in dB. S11 is the worst across each 528 MHz band. K and the determinant are the extremes from 0.1 to 10 GHz over every band code and power-down.

| Corner | S21 3.432 GHz | S21 3.960 GHz | S21 4.488 GHz | S11 band 0 | S11 band 1 | S11 band 2 | K least | Determinant greatest |
|---|---|---|---|---|---|---|---|---|
| Limit | at least 10 | at least 10 | at least 10 | at most -7 | at most -7 | at most -7 | above 1 | below 1 |
| ss_cold_rclow | 13.36 | 15.79 | 16.88 | -8.75 | -9.37 | -10.29 | 12.5 | 0.859 |
| ss_hot_rclow | 12.25 | 14.81 | 16.08 | -9.08 | -9.70 | -10.75 | 10.6 | 0.861 |
| ff_hot_1v62_rclow | 12.68 | 15.18 | 16.46 | -9.10 | -9.74 | -10.58 | 10.6 | 0.864 |
| ff_hot_1v62 | 12.08 | 14.77 | 16.14 | -9.67 | -10.26 | -11.33 | 10.2 | 0.866 |
| ff_cold_rcnom | 14.67 | 17.10 | 18.12 | -7.64 | -8.19 | -9.00 | 13.5 | 0.864 |
| tt_rchigh | 11.47 | 14.72 | 16.59 | -9.08 | -9.54 | -10.73 | 10.6 | 0.865 |
| tt_rclow | 13.85 | 16.30 | 17.47 | -7.86 | -8.49 | -9.20 | 13.5 | 0.862 |

On the fourth release's core every S-parameter row was met at these seven crossings.

Noise figure from the noise bench at each corner's own supply, in dB.

| Corner | Supply | NF 3.432 GHz | NF 3.960 GHz | NF 4.488 GHz |
|---|---|---|---|---|
| Limit | | at most 5.0 | at most 5.0 | at most 5.0 |
| ss_cold_rclow | 1.62 V | 4.82 | 4.69 | 4.91 |
| ss_hot_rclow | 1.62 V | **6.05 MISS** | **5.87 MISS** | **6.10 MISS** |
| ff_hot_1v62_rclow | 1.62 V | **5.94 MISS** | **5.80 MISS** | **6.04 MISS** |
| ff_hot_1v62 | 1.62 V | **6.13 MISS** | **6.01 MISS** | **6.33 MISS** |
| ff_cold_rcnom | 1.98 V | 4.40 | 4.36 | 4.66 |
| tt_rchigh | 1.8 V | **5.56 MISS** | **5.38 MISS** | **5.70 MISS** |
| tt_rclow | 1.8 V | **5.09 MISS** | 4.96 | **5.18 MISS** |

## S-parameters on this release's core

This run is on this release's core as drawn from commit 9dd2ab1 on (the cascoded buffer), extracted with resistance and capacitance, with the bias, detector and inductors from their schematics. It covers the seven corners above and the supply and temperature crossings, where each process keeps its passives as in the locked corners (nominal for tt, high for ss, high and low for ff) at both ends of the supply and temperature ranges. The crossings that equal a locked corner are left out. S21 is the least across each 528 MHz band, S11 the worst over the three bands, in dB, and K the least from 0.1 to 10 GHz over every band code and power-down.

```
signoff sim crossings/reuband_crossings.toml sparam --samples 0 -j 6 --out build/crossings_band
```

| Corner | Process | Temperature | Supply | Passives | S21 band 0 | S21 band 1 | S21 band 2 | S21 3.432 GHz | S11 worst | K least |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | | | | | at least 10 | at least 10 | at least 10 | at least 10 | at most -7 | above 1 |
| ss_cold_rclow | ss | -20 C | 1.62 V | low | 11.83 | 14.54 | 14.46 | 15.35 | -9.23 | 15.6 |
| ss_hot_rclow | ss | 85 C | 1.62 V | low | **8.78 MISS** | 11.62 | 11.44 | 12.32 | -9.45 | 18.9 |
| ff_hot_1v62_rclow | ff | 85 C | 1.62 V | low | 11.10 | 13.81 | 14.17 | 14.64 | -9.25 | 15.1 |
| ff_hot_1v62 | ff | 85 C | 1.62 V | nominal | 11.91 | 13.79 | 13.70 | 14.89 | -9.83 | 16.0 |
| ff_cold_rcnom | ff | -20 C | 1.98 V | nominal | 14.59 | 16.63 | 16.37 | 17.72 | -7.62 | 14.3 |
| tt_rchigh | tt | 27 C | 1.8 V | high | 13.15 | 12.96 | 13.73 | 15.49 | -9.32 | 17.0 |
| tt_rclow | tt | 27 C | 1.8 V | low | 12.48 | 15.16 | 15.52 | 16.02 | -8.16 | 15.1 |
| tt_cold_1v62 | tt | -20 C | 1.62 V | nominal | 12.61 | 14.29 | 13.86 | 15.64 | -10.09 | 16.3 |
| tt_hot_1v62 | tt | 85 C | 1.62 V | nominal | 11.52 | 13.22 | 13.01 | 14.49 | -9.75 | 17.2 |
| tt_cold_1v98 | tt | -20 C | 1.98 V | nominal | 14.30 | 16.25 | 15.95 | 17.37 | -7.77 | 15.3 |
| tt_hot_1v98 | tt | 85 C | 1.98 V | nominal | 13.11 | 15.02 | 14.88 | 16.15 | -8.01 | 16.0 |
| ss_cold_1v98 | ss | -20 C | 1.98 V | high | 14.08 | 13.85 | 14.53 | 16.45 | -8.43 | 16.9 |
| ss_hot_1v98 | ss | 85 C | 1.98 V | high | 12.87 | 12.70 | 13.53 | 15.21 | -8.52 | 18.1 |
| ff_cold_1v62 | ff | -20 C | 1.62 V | high | 12.76 | 12.49 | 13.09 | 15.21 | -10.91 | 16.6 |
| ff_hot_1v62_rchigh | ff | 85 C | 1.62 V | high | 12.01 | 11.93 | 12.88 | 14.27 | -10.48 | 16.7 |
| ff_hot_1v98_rchigh | ff | 85 C | 1.98 V | high | 13.58 | 13.61 | 14.66 | 15.85 | -8.47 | 15.5 |
| ff_cold_1v62_rclow | ff | -20 C | 1.62 V | low | 12.41 | 15.03 | 15.23 | 16.00 | -9.23 | 14.8 |
| ff_cold_rclow | ff | -20 C | 1.98 V | low | 14.01 | 16.60 | 16.84 | 17.59 | -7.06 | 13.5 |

Band code 0 misses across its band at ss_hot_rclow alone, at 3.168 GHz, where the low MIM capacitance puts its peak at 3.63 GHz on the slow devices' least gain (Design notes, Band code 0 across its band). Every other S-parameter row is met at every corner of the file.

## Bias

The wake figure is the time after power-down release until every stage's current stays within 2% of its final value, the later of the bench's two wakes. The start-up times are counted from the start of the 2 us supply ramp, so a stage that settles at the end of the ramp reads about 2000 ns. The start-up bench has no limit of its own and fails only if a stage does not reach its final current.

| Corner | Wake (ns) | Start-up M1 (ns) | Start-up M2 (ns) | Start-up M6 (ns) | Start-up M5 (ns) |
|---|---|---|---|---|---|
| Limit | at most 200 | | | | |
| ss_cold_rclow | 85 | 2002 | 1961 | 1969 | 1952 |
| ss_hot_rclow | 77 | 1937 | 1962 | 1967 | 1952 |
| ff_hot_1v62_rclow | 82 | 2001 | 1953 | 1961 | 1945 |
| ff_hot_1v62 | 107 | 2006 | 1943 | 1957 | 1930 |
| ff_cold_rcnom | 106 | 2010 | 1939 | 1959 | 2006 |
| tt_rchigh | 133 | 2012 | 1931 | 1954 | 2009 |
| tt_rclow | 80 | 2002 | 1950 | 1960 | 1941 |

Every wake is within the limit, and the constant-gm reference started at every crossing.

## Detector

Rise of the test output with a -30 dBm tone at the selected band centre over no tone, untrimmed, from the testmode bench, in mV. These runs used the test-mode deck as it was before its band runs were shortened (800 ns a band, tone from 480 ns, quiet window 460 to 480 ns and tone window 780 to 800 ns, on the core extracted with resistance), and were read with those windows. They had not finished every band when this was written; the corners and bands left blank were not run to their end.

| Corner | 3.432 GHz | 3.960 GHz | 4.488 GHz | Least so far |
|---|---|---|---|---|
| Limit | | | | at least 10 |
| ss_cold_rclow | 26.7 | 44.9 | | 26.7 |
| ss_hot_rclow | 17.5 | 31.6 | | 17.5 |
| ff_hot_1v62_rclow | 21.9 | | | 21.9 |
| ff_hot_1v62 | | | | |
| ff_cold_rcnom | | | | |
| tt_rchigh | | | | |
| tt_rclow | | | | |

Every rise that finished is met; band code 0 gives the least rise at every locked corner.

On this release's core (commit 9dd2ab1 on) the testmode bench at ss_hot_rclow (`signoff sim crossings/reuband_crossings.toml testmode --corner ss_hot_rclow --samples 0`) gives rises of 15.98, 20.49 and 19.01 mV at 3.432, 3.960 and 4.488 GHz, read with the windows of signoff/reuband.toml.

## Stack headroom

VDS - Vdsat from the headroom bench on the extracted core, least over the last cycles of a -25 dBm tone at each band centre and over the three bands, in mV, with each stage's DC current in mA. For M1, M2, M5 and M6 the Vdsat is the largest over the device's extracted fingers. The budget is 100 mV on every device. It is not a row of the specification table.

| Corner | M1 | M2 | M5 | M6 | vb2 feed | Least | I(M1) | I(M2) | I(M6) | I(M5) |
|---|---|---|---|---|---|---|---|---|---|---|
| Budget | 100 | 100 | 100 | 100 | 100 | 100 | | | | |
| ss_cold_rclow | **71 MISS** | 1100 | 1254 | 169 | 193 | **71 MISS** | 0.87 | 4.87 | 4.00 | 5.17 |
| ss_hot_rclow | **62 MISS** | 934 | 1158 | 157 | **18 MISS** | **18 MISS** | 1.32 | 7.26 | 5.94 | 7.31 |
| ff_hot_1v62_rclow | **82 MISS** | 979 | 1204 | 180 | 159 | **82 MISS** | 1.12 | 6.20 | 5.08 | 6.48 |
| ff_hot_1v62 | 104 | 995 | 1236 | 204 | 199 | 104 | 0.91 | 4.97 | 4.07 | 5.25 |
| ff_cold_rcnom | 139 | 1423 | 1625 | 251 | 612 | 139 | 0.71 | 4.11 | 3.40 | 4.87 |
| tt_rchigh | 135 | 1206 | 1443 | 242 | 362 | 135 | 0.74 | 4.07 | 3.33 | 4.41 |
| tt_rclow | **96 MISS** | 1180 | 1381 | 202 | 308 | **96 MISS** | 1.10 | 6.15 | 5.05 | 6.52 |

## Misses

- NF at 1.62 V and 85 C: 6.05, 5.87 and 6.10 dB at ss_hot_rclow, 5.94 to 6.04 dB at ff_hot_1v62_rclow and 6.01 to 6.33 dB at ff_hot_1v62. At tt and 1.8 V it misses with high passives (5.38 to 5.70 dB) and at 3.432 and 4.488 GHz with low passives (5.09 and 5.18 dB). These are the same cause as the locked NF rows that stand in signoff/pending (Design notes, Noise figure with resistance extracted).
- Headroom with low passives: the constant-gm reference raises the stack currents (M1 1.32 mA and M2 7.26 mA at ss_hot_rclow, against 0.88 and 4.88 mA at tt), so M1 keeps 62 to 96 mV at four crossings and the vb2 feed 18 mV at ss_hot_rclow.
- Band code 0 on this release's core gives 8.78 dB at 3.168 GHz at ss_hot_rclow, below the 10 dB that the row s21_band0 holds at the locked corners. S21 at 3.432 GHz is 12.32 dB there.
- S11, which missed at ff_cold_rcnom in the previous release, is met at every crossing with the final design and the core extracted with resistance (-7.64 dB at worst, ff_cold_rcnom, band 0).

These cases stand in signoff/pending under the crossings item with their figures. Which of them should become rows is for the steering side to decide.
