# Crossings of the specification's ranges

The sign-off corners put process, supply, temperature and the passives' corner together in three
ways. The crossing runs take each block's shortest bench once at five other combinations, outside
CI, to find the blocks that depend on a pairing that the three corners never make.

| Corner | Process | VDD | Temperature | MIM and resistors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 70 C | high |
| ff_hot_low_supply | ff | 1.62 V | 70 C | low |
| ff_cold | ff | 1.98 V | 0 C | low |
| ss_cold_passives_low | ss | 1.62 V | 0 C | low |
| ff_hot_passives_high | ff | 1.98 V | 70 C | high |

Run: `make crossings JOBS="-j 3"` (crossings/crossings.toml, benches rneg, agc, regstart,
clksq, clkref, dettrip, detrestore, detloop and push, no mismatch samples) on 2026-12-24 at
commit 54482c2. The core, the regulator and the DAC were simulated from the sign-off's own
extraction of their layouts, the other blocks from their schematics. The rows whose limits are
judged over ten mismatch seeds (det_trip_error_mc, clksq_duty_mc and their stretch rows) are not
judged at these corners; the nominal figures of their benches are given instead.

## Rows

| Row | Limit | ss_hot | ff_hot_low_supply | ff_cold | ss_cold_passives_low | ff_hot_passives_high | Status |
|---|---|---|---|---|---|---|---|
| rneg, Cp 1 / 2 / 3 pF (MOhm) | at least 1.65 | 2.21 / 2.11 / 1.67 | 1.88 / 2.05 / 1.72 | 1.83 / 2.36 / 2.20 | 2.11 / 2.47 / 2.13 | 1.94 / 2.03 / 1.71 | met |
| rneg_code31_cp1 (MOhm) | at least 1.65 | 2.16 | 2.06 | 2.25 | 2.44 | 2.06 | met |
| rneg_code0_cp3 (MOhm) | at least 1.65 | 1.89 | 1.88 | 2.29 | 2.32 | 1.86 | met |
| rneg_codes, worst (MOhm) | at least 1.3 | 1.15 (code 31, Cp 3 pF) | 1.24 (code 31, Cp 3 pF) | 1.63 (code 0, Cp 1 pF) | 1.50 (code 31, Cp 3 pF) | 1.28 (code 31, Cp 3 pF) | missed at three |
| pushing (ppm/V) | at most 10 | 0.02 | 0.15 | 2.20 | 0.20 | 2.29 | met |
| pulling, printed (ppm) | | 15.5 | 17.0 | 16.0 | 15.7 | 16.1 | |
| reg_startup | 0.9 to 1.1 | 0.977 | 0.981 | 0.976 | 0.978 | 0.969 | met |
| r1_dc_error (mV) | within 1 | 0.39 | -0.24 | -0.28 | -0.43 | 0.36 | met |
| tau_f (ms) | 0.2 to 2 | 0.343 | 0.288 | 0.253 | 0.254 | 0.348 | met |
| clkref_dc_error (mV) | within 1 | 0.14 | 0.48 | 4.65 | 0.57 | 0.34 | missed at ff_cold |
| clkref_powerup (us) | at most 500 | 167 | 130 | 1057 | 315 | 158 | missed at ff_cold |
| restore_dc_error (mV) | within 1 | -2.42 | 0.01 | 2.21 | -0.72 | 0.85 | missed at two |
| clksq_skew, 55 / 110 mV (ns) | at most 150 | 65 / 68 | 152 / 167 | 33 / 20 | 81 / 116 | 20 / 41 | missed at ff_hot_low_supply |
| clksq_kick, 55 / 110 mV (mV) | at most 0.5 | 0.93 / 1.50 | 1.56 / 2.99 | 0.18 / 0.40 | 0.20 / 0.40 | 0.26 / 0.51 | missed at three |
| clksq_idd (uA) | at most 0.1 | 0.083 | 0.092 | 0.087 | 0.079 | 0.102 | missed at ff_hot_passives_high |
| detector_loop (deg) | at least 45 | 88.0 | 86.7 | 85.7 | 87.4 | 87.0 | met |

## Nominal figures of the mismatch benches

| Figure | ss_hot | ff_hot_low_supply | ff_cold | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|
| clksq duty at 55 / 110 mV (%) | 49.30 / 49.28 | 48.38 / 48.24 | 50.37 / 50.23 | 49.13 / 48.76 | 50.22 / 50.46 |
| detector trip error (mV) | 3.07 | -0.10 | -2.85 | 1.42 | -1.42 |
| detector supply current while on (uA) | 1.30 | 1.29 | 1.20 | 1.13 | 1.37 |

## What the misses say

- The clock reference at ff_cold settles in 1057 us, against 130 to 315 us at the other
  crossings, so its DC error of 4.65 mV, read at the bench's fixed time, is that of a reference
  still settling. The cause was not analysed.
- The comparator's kick and skew are largest at ff_hot_low_supply (ff, 1.62 V, 70 C), and its
  supply current passes 0.1 uA at ff_hot_passives_high by 2 %. The causes were not analysed.
- The detector's restore, already listed for its mismatch spread, moves by up to 2.4 mV hot
  and cold at the opposite supply; its trip error stays within 3.1 mV at every crossing.
- rneg_codes misses only at code 31 with Cp 3 pF, a pair that no part trims to (a Cp 3 pF part
  picks the low codes); the row's purpose is that no code stalls the engine's clock, and
  1.15 MOhm still exceeds the bench's Rm of 1.1 MOhm.

None of these was mended yet; each stands in signoff/pending.
