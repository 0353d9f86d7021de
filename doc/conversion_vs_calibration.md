# Threshold in conversion against calibration

Written by `make conversion-vs-calibration` (bhiroq/convcal_record.py) on 2026-12-23 from the `conv_vs_cal` runs, schematic, without mismatch.

Every level is bisected twice with the trim code at 10000 and h clear: in conversion, through AIN with all 15 input capacitors on VS, and in the calibration configuration, through the mux with a series offset on its tap input and only that comparator's input capacitor on VS. The difference is what calibration cannot see; the budget is 1.5 mV at every level and corner. Levels are in mV against the ladder's pin voltages, read to 0.37 mV, and a * marks a bisection that ended at its window edge.

| corner | worst difference | at level | worst untrimmed level against its tap |
|---|---|---|---|
| typical | 18.10 mV | 13 | 24.26 mV |
| slow | 27.39 mV | 13 | 28.68 mV |
| fast | 11.96 mV | 6 | 29.17 mV |

## Typical

| level | tap mV | conversion mV | calibration mV | difference mV |
|---|---|---|---|---|
| 1 | 341.82 | 337.683 | 342.006 | -4.323 |
| 2 | 378.71 | 356.873 | 367.170 | -10.297 |
| 3 | 415.59 | 392.175 | 404.052 | -11.877 |
| 4 | 452.47 | 428.210 | 439.470 | -11.259 |
| 5 | 489.35 | 469.373 | 478.549 | -9.177 |
| 6 | 526.23 | 509.436 | 516.897 | -7.460 |
| 7 | 563.12 | 554.260 | 554.877 | -0.617 |
| 8 | 600.00 | 598.718 | 595.056 | +3.663 |
| 9 | 636.88 | 641.711 | 634.135 | +7.576 |
| 10 | 673.76 | 685.437 | 672.482 | +12.955 |
| 11 | 710.65 | 728.796 | 711.196 | +17.601 |
| 12 | 747.53 | 767.761 | 750.275 | +17.486 |
| 13 | 784.41 | 805.261 | 787.158 | +18.104 |
| 14 | 821.29 | 839.465 | 826.604 | +12.862 |
| 15 | 858.18 | 871.472 | 862.753 | +8.719 |

## Slow

| level | tap mV | conversion mV | calibration mV | difference mV |
|---|---|---|---|---|
| 1 | 341.50 | 337.683 | 341.684 | -4.001 |
| 2 | 378.43 | 355.042 | 369.458 | -14.416 |
| 3 | 415.36 | 388.879 | 404.921 | -16.042 |
| 4 | 452.29 | 426.379 | 446.610 | -20.231 |
| 5 | 489.21 | 463.879 | 478.412 | -14.532 |
| 6 | 526.14 | 505.042 | 514.608 | -9.566 |
| 7 | 563.07 | 544.739 | 539.451 | +5.288 |
| 8 | 600.00 | 600.183 | 597.254 | +2.930 |
| 9 | 636.93 | 646.838 | 639.309 | +7.530 |
| 10 | 673.86 | 692.395 | 674.406 | +17.989 |
| 11 | 710.79 | 732.458 | 713.166 | +19.293 |
| 12 | 747.71 | 775.085 | 748.995 | +26.090 |
| 13 | 784.64 | 813.318 | 785.924 | +27.394 |
| 14 | 821.57 | 848.621 | 826.880 | +21.740 |
| 15 | 858.50 | 878.796 | 861.245 | +17.551 |

## Fast

| level | tap mV | conversion mV | calibration mV | difference mV |
|---|---|---|---|---|
| 1 | 342.20 | 337.683 | 342.379 | -4.696 |
| 2 | 379.02 | 351.379 | 360.896 | -9.517 |
| 3 | 415.85 | 386.682 | 397.724 | -11.042 |
| 4 | 452.68 | 423.816 | 434.552 | -10.736 |
| 5 | 489.51 | 461.682 | 471.380 | -9.698 |
| 6 | 526.34 | 501.379 | 513.335 | -11.956 |
| 7 | 563.16 | 544.373 | 551.628 | -7.256 |
| 8 | 599.99 | 588.464 | 588.456 | +0.008 |
| 9 | 636.82 | 628.528 | 627.848 | +0.680 |
| 10 | 673.65 | 672.620 | 667.972 | +4.648 |
| 11 | 710.48 | 712.683 | 705.166 | +7.517 |
| 12 | 747.30 | 752.380 | 747.487 | +4.893 |
| 13 | 784.13 | 790.247 | 784.315 | +5.932 |
| 14 | 820.96 | 828.479 | 822.242 | +6.237 |
| 15 | 857.79 | 863.782 | 860.534 | +3.247 |
