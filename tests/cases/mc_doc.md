# Mismatch, 100 fixed-seed samples

Written by `make mc` on commit abc1234, on the extracted die.

## Merged fingers, tt

| row | samples | least | greatest | mean | sigma | limit | missed |
|---|---|---|---|---|---|---|---|
| s21_high (dB) | 100 | 13.65 | 14.61 | 14.15 | 0.183 | at least 10.0 | 0 |
| s21_low (dB) | 100 | 8.363 | 10.11 | 9.223 | 0.344 | at least 6.0 | 0 |
| s11 (dB) | 200 | -14.15 | -10.09 | -12.08 | 1.64 | at most -8.0 | 0 |
| mode_ratio | 100 | 0.3259 | 0.3576 | 0.3414 | 0.00614 | 0.3 to 0.37 | 0 |
| core_high (mA) | 100 | 6.1 | 7.3 | 6.7 | 0.201 | at least 0.0 | 0 |
| power_high_dc0 (mW) | 100 | 8.6 | 9.7 | 9.0 | 0.2 | at most 10.0 | 0 |

## Finger by finger, ss_cold (power at tt)

| row | samples | least | greatest | mean | sigma | limit | missed |
|---|---|---|---|---|---|---|---|
| s21_high (dB) | 100 | 11.1 | 12.0 | 11.6 | 0.2 | at least 10.0 | 0 |
| s21_low (dB) | 100 | 5.9 | 7.1 | 6.5 | 0.22 | at least 6.0 | 1 |
| s11 (dB) | 200 | -9.9 | -9.2 | -9.5 | 0.1 | at most -8.0 | 0 |
| core_high (mA) | 100 | 3.9 | 4.4 | 4.1 | 0.123 | at least 0.0 | 0 |
| core_low (mA) | 100 | 1.2 | 1.45 | 1.33 | 0.0532 | at least 0.0 | 0 |
| power_high_dc0 (mW) | 100 | 8.7 | 9.6 | 9.1 | 0.25 | at most 10.0 | 0 |
