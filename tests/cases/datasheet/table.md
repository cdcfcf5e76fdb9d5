| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest overlap of adjacent low-band codes | at least 1 | 25.289 | MHz | ss_hot | 25.289 | 39.254 | met on the extracted |
| loop gain of core_lb | at least 1.6 | 1.528 |  | ss_hot | 1.528 | 1.528 | missed on the extracted |
| divider in mismatch | 1.999 to 2.001 | 1.998 |  | ss_hot_sample_2 | 1.998 | 2.0 | missed on the schematic |
| model agreement | at most 2 |  | % |  |  |  | not measured |
